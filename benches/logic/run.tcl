source [file join [file dirname [info script]] logs.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {[llength $argv] != 0} {
    puts stderr "usage: tclsh benches/logic/run.tcl, from the project's root, with no arguments"
    exit 2
}

# SOURCES
set rtl rtl/puf_ctrl.sv
set model model/puf_array.sv
set testbench tests/puf_ctrl_tb.sv
set reset_test benches/logic/puf_ctrl_reset_tb.sv

foreach path [list $rtl $model $testbench $reset_test] {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path; the command runs from the project's root"
    }
}

# RUN FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
    if {![file isdirectory $work]} {
        fail "the run folder $work does not exist"
    }
} else {
    set work build/logic-work
    file mkdir $work
}

# SIMULATION
# Both benches are compiled from the sources in the tree at every run, never taken from a build,
# so the figures are those of the RTL beside this script.
proc tail_of {path} {
    if {[catch {log_lines $path} lines]} {
        return "no output"
    }
    return [join [lrange $lines end-4 end] "\n    "]
}

proc exit_text {options message} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS { return "exit [lindex $code 2]" }
        CHILDKILLED { return "killed by [lindex $code 2]" }
        default { return $message }
    }
}

proc simulate {work top sources} {
    set image [file join $work $top.vvp]
    set build_log [file join $work $top.build.log]
    set log [file join $work $top.log]
    file delete -- $image $build_log $log
    if {[catch {exec iverilog -g2012 -Wall -o $image -s $top {*}$sources >& $build_log} message options]} {
        fail "$top did not build ([exit_text $options $message]), $build_log ends:\n    [tail_of $build_log]"
    }
    if {[catch {exec vvp -n $image >& $log} message options]} {
        fail "$top did not run to its end ([exit_text $options $message]), $log ends:\n    [tail_of $log]"
    }
    return $log
}

# CONTROLLER TESTBENCH
set log [simulate $work puf_ctrl_tb [list $rtl $model $testbench]]
if {[catch {testbench_summary $log} bench]} {
    fail $bench
}
set failed [dict get $bench failed]
set cases [expr {[dict get $bench passed] + $failed}]
puts "logic: controller testbench around $model, $cases cases, $failed failed"
foreach name [dict get $bench failed_cases] {
    puts "logic: failed case $name"
}
puts "failures = $failed"
puts "cases = $cases"

# RESET TEST
set log [simulate $work puf_ctrl_reset_tb [list $rtl $model $reset_test]]
if {[catch {reset_summary $log} reset]} {
    fail $reset
}
dict for {state count} [dict get $reset reset_states] {
    puts "logic: reset asserted in $state in $count trials"
}
foreach state [dict get $reset missed_states] {
    puts "logic: reset never asserted in $state"
}
puts "unknown_outputs = [dict get $reset unknown]"
puts "reset_trials = [dict get $reset trials]"
puts "states_reached = [dict get $reset reached]"

# A test that did not reach every state cannot speak for every state.
if {[dict get $reset targets_missed] > 0} {
    fail "the reset test missed [dict get $reset targets_missed] of its targets, see $log"
}
if {[dict get $reset reached] < [dict get $reset states]} {
    fail "the reset test reached [dict get $reset reached] of [dict get $reset states] states, see $log"
}
