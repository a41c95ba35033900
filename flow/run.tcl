set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir parse.tcl]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

# INPUTS
set root [pwd]
set inputs {rtl/puf_ctrl.sv flow/config.mk flow/puf_ctrl.sdc flow/tracks.tcl flow/fastroute.tcl flow/report.tcl}
foreach file $inputs {
  if {![file readable [file join $root $file]]} {
    fail "$file is missing; run this script from the project's root"
  }
}
if {![info exists env(FLOW_HOME)] || ![file readable [file join $env(FLOW_HOME) Makefile]]} {
  fail "FLOW_HOME does not point to an OpenROAD flow"
}
set platform_dir [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set libraries [dict create \
  slow [file join $platform_dir lib sg13g2_stdcell_slow_1p08V_125C.lib] \
  fast [file join $platform_dir lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
dict for {corner library} $libraries {
  if {![file readable $library]} {
    fail "the $corner Liberty $library is missing"
  }
}
foreach tool {make yosys openroad klayout} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool is not on the PATH"
  }
}

if {[llength $argv] > 1} {
  fail "usage: tclsh flow/run.tcl ?build/flow/FOLDER?"
}
set run build/flow/run
if {[llength $argv] == 1} {
  set run [lindex $argv 0]
}
set parts [file split $run]
if {[lrange $parts 0 1] ne {build flow} || [llength $parts] != 3 || [lindex $parts 2] in {. ..}} {
  fail "the run folder must be one folder under build/flow, not $run"
}

# RUN FOLDER
# The flow writes beside its configuration, so the folder gets its own copies of every input.
set run [file join $root $run]
file delete -force $run
file mkdir $run
foreach file $inputs {
  file copy [file join $root $file] $run
}
set log [file join $run flow.log]
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $run config.mk] WORK_HOME=$run NUM_CORES=2]

# FLOW
set start [clock seconds]
if {[catch {exec {*}$make >& $log} message]} {
  fail "the flow stopped; read $log"
}
if {[catch {exec {*}$make drc >>& $log} message]} {
  fail "KLayout DRC stopped; read $log"
}
set minutes [expr {([clock seconds] - $start) / 60.0}]

set results [file join $run results ihp-sg13g2 puf_ctrl base]
set reports [file join $run reports ihp-sg13g2 puf_ctrl base]
set logs [file join $run logs ihp-sg13g2 puf_ctrl base]

# CORNERS
# One session for each corner, with only that corner's Liberty loaded.
set figures [dict create]
dict for {corner library} $libraries {
  set report [file join $run $corner.rpt]
  set env(FLOW_CORNER) $corner
  set env(FLOW_LIBERTY) $library
  set env(FLOW_RESULTS) $results
  set env(FLOW_SDC) [file join $run puf_ctrl.sdc]
  set env(PLATFORM_DIR) $platform_dir
  if {[catch {exec openroad -no_init -exit [file join $run report.tcl] > $report 2>@1}]} {
    fail "the $corner timing session stopped; read $report"
  }
  if {[catch {flow::corner_report $report} values]} {
    fail $values
  }
  if {[dict get $values corner] ne $corner} {
    fail "$report is of corner [dict get $values corner], not $corner"
  }
  dict set figures $corner $values
}

# VIOLATIONS
if {[catch {
  set route [flow::route_drc [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
  set klayout [flow::klayout_drc [file join $reports 6_drc.lyrdb]]
} message]} {
  fail $message
}
set electrical [expr {[dict get $figures slow electrical] + [dict get $figures fast electrical]}]
set antenna [dict get $figures slow antenna]
set layout [dict get $klayout layout]
set violations [expr {$route + $antenna + $electrical + $layout}]

# FIGURES
puts [format "note: flow and DRC in %.1f minutes on 2 threads, run folder %s" $minutes $run]
puts "note: violations = $route detailed-route DRC + $antenna antenna + $electrical slew, capacitance\
  and fanout (slow and fast) + $layout KLayout DRC outside density rules"
puts "note: [dict get $klayout density] hits of chip-level density rules in the KLayout deck are left\
  to the chip's fill and not counted"
foreach corner {slow fast} {
  set left [dict get $figures $corner borrow_left_ns]
  if {$left ne {}} {
    puts [format "note: at %s the access-gate latch borrows, and OpenSTA counts its setup slack as zero;\
      %.3f ns of its borrow limit is left" $corner $left]
  }
}
puts "violations = $violations"
puts "note: power is OpenSTA's estimate with CLK at 50 MHz, ACLK as constrained and an input activity\
  of 0.1; the Liberty of each corner gives its leakage at its own temperature"
foreach corner {slow fast} {
  puts [format "setup_slack_%s_ns = %.3f" $corner [dict get $figures $corner setup_ns]]
  puts [format "hold_slack_%s_ns = %.3f" $corner [dict get $figures $corner hold_ns]]
  puts [format "power_%s_uw = %.2f" $corner [dict get $figures $corner power_uw]]
  puts [format "leakage_%s_uw = %.4f" $corner [dict get $figures $corner leakage_uw]]
}
