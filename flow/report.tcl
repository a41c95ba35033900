foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_RESULTS FLOW_SDC PLATFORM_DIR} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts "error: $name is not set"
    exit 1
  }
}
set results $::env(FLOW_RESULTS)
foreach file [list $::env(FLOW_LIBERTY) $::env(FLOW_SDC) $results/6_final.odb $results/6_final.spef] {
  if { ![file readable $file] } {
    puts "error: $file is missing"
    exit 1
  }
}

# DESIGN
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "## corner"
puts "corner $::env(FLOW_CORNER)"
puts "liberty [file tail $::env(FLOW_LIBERTY)]"

# SLACK
puts "## setup"
report_worst_slack -max -digits 3
report_tns -digits 3
puts "## hold"
report_worst_slack -min -digits 3

# LATCH BORROWING
# OpenSTA gives a latch that borrows zero slack, so its borrowing is reported beside it.
puts "## borrow"
foreach pin [all_registers -level_sensitive -data_pins] {
  report_checks -path_delay max -to $pin -format full -digits 3
}

# ELECTRICAL
puts "## electrical"
puts "max slew violations [sta::max_slew_violation_count]"
puts "max capacitance violations [sta::max_capacitance_violation_count]"
# OpenSTA's own fanout count crashes in this session, so the violators are listed instead.
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ANTENNA AND PLACEMENT
puts "## antenna"
check_antennas
puts "## placement"
check_placement -verbose
puts "placement legal"

# POWER
# OpenSTA's estimate at the SDC's clocks and its default input activity of 0.1.
puts "## power"
report_power -digits 6

# PATHS FOR THE READER
puts "## paths"
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3

puts "## end"
exit 0
