#!/usr/bin/env tclsh
# Tests of the flow's report readers on known reports and on broken copies of them; run from the project's root.

source flow/parse.tcl

set case_folder tests/cases/flow
set work_folder build/flow/tests
file delete -force $work_folder
file mkdir $work_folder

set passed 0
set failed {}

proc read_case {name} {
  return [flow::read_text [file join $::case_folder $name]]
}

# A broken copy of a case, written to the work folder.
proc broken {name text} {
  set path [file join $::work_folder $name]
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
  return $path
}

proc expect_value {test script expected} {
  if {[catch {uplevel #0 $script} value]} {
    lappend ::failed "$test: raised '$value'"
  } elseif {$value != $expected} {
    lappend ::failed "$test: gave $value, expected $expected"
  } else {
    incr ::passed
  }
}

proc expect_error {test script pattern} {
  if {![catch {uplevel #0 $script} message]} {
    lappend ::failed "$test: passed where it must fail, gave $message"
  } elseif {![regexp -- $pattern $message]} {
    lappend ::failed "$test: failed for another reason: $message"
  } else {
    incr ::passed
  }
}

# CORNER REPORT
# Setup and hold carry unequal values of both signs, so a swap or a lost sign shows.
set known [file join $case_folder corner_known.rpt]
expect_value corner_setup {dict get [flow::corner_report $known] setup_ns} -0.250
expect_value corner_hold {dict get [flow::corner_report $known] hold_ns} 0.125
expect_value corner_name {dict get [flow::corner_report $known] corner} slow
expect_value corner_borrow_left {dict get [flow::corner_report $known] borrow_left_ns} 3.0
expect_value corner_electrical {dict get [flow::corner_report $known] electrical} 2
expect_value corner_antenna {dict get [flow::corner_report $known] antenna} 3
expect_value corner_power {format %.2f [dict get [flow::corner_report $known] power_uw]} 334.15
expect_value corner_leakage {format %.4f [dict get [flow::corner_report $known] leakage_uw]} 0.1500

set text [read_case corner_known.rpt]
set path [broken no_hold.rpt [regsub {## hold\nworst slack min 0.125\n} $text ""]]
expect_error corner_no_hold [list flow::corner_report $path] {no section hold}
set path [broken hold_line_lost.rpt [regsub {worst slack min 0.125\n} $text ""]]
expect_error corner_hold_line_lost [list flow::corner_report $path] {worst hold slack}
set path [broken borrow_swapped.rpt [string map {9.900 5.000 0.500 2.000 5.000 9.900 2.000 0.500} $text]]
expect_value corner_borrow_swapped "dict get \[flow::corner_report $path\] borrow_left_ns" 3.0
set path [broken borrow_unmatched.rpt [regsub {actual time borrow\s+2.000\n} $text ""]]
expect_error corner_borrow_unmatched [list flow::corner_report $path] {borrow limits}
set path [broken no_borrow.rpt [regsub {## borrow\n} $text ""]]
expect_error corner_no_borrow [list flow::corner_report $path] {no section borrow}
set path [broken no_power.rpt [regsub {## power\n} $text ""]]
expect_error corner_no_power [list flow::corner_report $path] {no section power}
set path [broken power_total_lost.rpt [regsub {Total\s+3.06[^\n]*\n} $text ""]]
expect_error corner_power_total_lost [list flow::corner_report $path] {total power}
set path [broken power_parts_differ.rpt [string map {3.341500e-04 4.341500e-04} $text]]
expect_error corner_power_parts_differ [list flow::corner_report $path] {do not add up}
set path [broken cut.rpt [regsub {## end\n} $text ""]]
expect_error corner_cut [list flow::corner_report $path] {ends before}
set path [broken garbled.rpt [regsub {max -0.250} $text {max -0.2.50}]]
expect_error corner_garbled [list flow::corner_report $path] {not a number}
set path [broken no_pins.rpt [regsub {\[INFO ANT-0001\][^\n]*\n} $text ""]]
expect_error corner_no_antenna_pins [list flow::corner_report $path] {antenna pin}
set path [broken short_list.rpt [regsub {slew violations 1} $text {slew violations 3}]]
expect_error corner_violators_short [list flow::corner_report $path] {violators listed}
expect_error corner_missing [list flow::corner_report [file join $work_folder absent.rpt]] {missing}

# DETAILED ROUTE
set log [file join $case_folder route_known.log]
set report [file join $case_folder route_known.rpt]
expect_value route_known [list flow::route_drc $log $report] 2
expect_value route_clean [list flow::route_drc [file join $case_folder route_clean.log] \
  [file join $case_folder route_clean.rpt]] 0
set path [broken no_count.log [regsub -all {[^\n]*DRT-0199[^\n]*\n} [read_case route_known.log] ""]]
expect_error route_no_count [list flow::route_drc $path $report] {no count}
set path [broken short.rpt [join [lrange [split [read_case route_known.rpt] "\n"] 0 2] "\n"]]
expect_error route_markers_short [list flow::route_drc $log $path] {lists 1 violations}
expect_error route_report_missing [list flow::route_drc $log [file join $work_folder absent.rpt]] {missing}

# KLAYOUT DRC
set database [file join $case_folder drc_known.lyrdb]
expect_value drc_layout {dict get [flow::klayout_drc $database] layout} 3
expect_value drc_density {dict get [flow::klayout_drc $database] density} 2
set text [read_case drc_known.lyrdb]
set path [broken cut.lyrdb [string range $text 0 [string first {<items>} $text]]]
expect_error drc_cut [list flow::klayout_drc $path] {not a whole}
set path [broken no_rules.lyrdb [regsub {<categories>.*</categories>\s*<cells>} $text {<cells>}]]
expect_error drc_no_rules [list flow::klayout_drc $path] {no rule list}

# NETLIST CONVERTER
# The known netlist gives its pins in another order than the kit, an escaped name, a vector wire,
# a tie cell and an open output; each broken copy must stop the converter and leave no file.
set kit_spice $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set kit_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

proc convert {netlist out args} {
  file delete $out
  if {[catch {exec tclsh flow/verilog_to_spice.tcl $netlist $::kit_spice $::kit_lef $out {*}$args} message]} {
    if {[file exists $out]} {
      error "failed and left $out: $message"
    }
    error $message
  }
  return [flow::read_text $out]
}

proc has_line {script line} {
  set text [uplevel #0 $script]
  return [expr {$line in [split $text "\n"]}]
}

set known [file join $case_folder mapped_known.v]
set spice [file join $work_folder tiny.sp]
set lines {
  {.subckt tiny A_1 A_0 CLK Y Z_1 Z_0 VDD VSS}
  {Xg1 n1_0 A_0 A_1 VDD VSS sg13g2_nand2_1}
  {Xr_0__DFF_PN0_ Y CLK n1_0 n2 VDD VSS sg13g2_dfrbpq_1}
  {Xlatch q2_1 A_0 CLK VDD VSS sg13g2_dlhq_1}
  {Xtie n2 VDD VSS sg13g2_tiehi}
  {Xclkload0 clkload0_Y_open CLK VDD VSS sg13g2_inv_1}
  {.ends tiny}
}
foreach line $lines {
  expect_value "convert_[lindex $line 0]" [list has_line [list convert $known $spice] $line] 1
}
expect_value convert_order [list has_line [list convert $known $spice "Z\[0:1\] CLK Y A\[1:0\]"] \
  {.subckt tiny Z_0 Z_1 CLK Y A_1 A_0 VDD VSS}] 1
expect_error convert_order_short [list convert $known $spice "CLK Y A\[1:0\]"] {does not match}

set text [read_case mapped_known.v]
set cases [list \
  semicolon {(\.X\(Z\[0\]\)\));} {\1} {expected} \
  unknown_cell {sg13g2_nand2_1 g1} {sg13g2_nand9_1 g1} {not in} \
  unknown_pin {\.B\(A\[1\]\)} {.C(A[1])} {no signal pin C} \
  open_input {\.B\(A\[1\]\),} {} {input B of g1} \
  case_clash {\.L_HI\(n2\)} {.L_HI(N2)} {same net name} \
  constant {\.A\(Y\),} {.A(1'b0),} {constant} \
  stray_text {endmodule} "endmodule\n#" {not structural} \
  cut {endmodule\s*$} {} {no endmodule}]
foreach {name pattern replacement message} $cases {
  set path [broken $name.v [regsub $pattern $text $replacement]]
  expect_error convert_$name [list convert $path $spice] $message
}
expect_error convert_missing [list convert [file join $work_folder absent.v] $spice] {missing}

# HOLD STATE
# The latch's value sits in the high bit of a two-bit vector dumped as b1, so a swapped bit order
# or a missed padding writes the latch as 1.
proc hold_state {netlist dump out} {
  file delete $out
  exec tclsh flow/hold_state.tcl $netlist $dump 1.2 xdut $out
  return [flow::read_text $out]
}
set dump [file join $case_folder hold_dump_known.txt]
set ic [file join $work_folder tiny.ic]
expect_value state_register [list has_line [list hold_state $known $dump $ic] \
  {.ic v(xdut.xr_0__DFF_PN0_.net5)=1.2 v(xdut.xr_0__DFF_PN0_.net2)=0}] 1
expect_value state_latch [list has_line [list hold_state $known $dump $ic] \
  {.ic v(xdut.xlatch.qint)=0 v(xdut.xlatch.qint_b)=1.2}] 1

set text [read_case hold_dump_known.txt]
set path [broken unknown.vcd [regsub {\n1#\n} $text "\nx#\n"]]
expect_error state_unknown [list hold_state $known $path $ic] {is x}
set path [broken lost.vcd [regsub {\$var wire 1 # Y \$end\n} [regsub {\n1#\n} $text "\n"] ""]]
expect_error state_lost [list hold_state $known $path $ic] {no value for Y}
set path [broken garbled.vcd [regsub {b1 &} $text {b1&}]]
expect_error state_garbled [list hold_state $known $path $ic] {cannot read}

# RESULT
foreach failure $failed {
  puts "FAIL $failure"
}
puts "test-flow: $passed passed, [llength $failed] failed"
exit [expr {[llength $failed] > 0}]
