#!/usr/bin/env tclsh
# Tests of the logic bench: its log readers on known logs, and the bench on copies with planted bugs.

source benches/logic/logs.tcl

set case_folder tests/cases/logic
set work_folder build/logic-work/tests
set root [pwd]
set results {}

proc record {name verdict reason} {
    lappend ::results [list $name $verdict $reason]
}

# Expects the reader to fail with a message that matches pattern.
proc expect_error {name script pattern} {
    if {![catch {uplevel #0 $script} message]} {
        record $name FAIL "read without error: $message"
    } elseif {![regexp -- $pattern $message]} {
        record $name FAIL "wrong message: $message"
    } else {
        record $name PASS "failed as it must: $message"
    }
}

# Expects the reader to return the given keys with the given values.
proc expect_values {name script expected} {
    if {[catch {uplevel #0 $script} result]} {
        record $name FAIL "error: $result"
        return
    }
    foreach {key value} $expected {
        if {![dict exists $result $key] || [dict get $result $key] ne $value} {
            set got [expr {[dict exists $result $key] ? [dict get $result $key] : "nothing"}]
            record $name FAIL "$key is $got, not $value"
            return
        }
    }
    record $name PASS "[llength $expected] values as given"
}

# TESTBENCH LOGS
expect_values bench_one_failure [list testbench_summary $case_folder/bench_one_failure.log] \
    {passed 3 failed 1 failed_cases beta passed_cases {alpha gamma delta}}
expect_values bench_watchdog [list testbench_summary $case_folder/bench_watchdog.log] \
    {passed 2 failed 1 failed_cases watchdog}
expect_error bench_no_summary [list testbench_summary $case_folder/bench_no_summary.log] \
    {last line .* is not 'N passed, N failed': PASS gamma}
expect_error bench_count_mismatch [list testbench_summary $case_folder/bench_count_mismatch.log] \
    {counts 0 failures but 1 FAIL lines}
expect_error bench_garbled_summary [list testbench_summary $case_folder/bench_garbled_summary.log] \
    {is not 'N passed, N failed': 2 passed, two failed}
expect_error bench_empty [list testbench_summary $case_folder/bench_empty.log] {is empty}
expect_error bench_missing [list testbench_summary $case_folder/no_such.log] {cannot read}

# RESET TEST LOGS
# Every figure of the known log differs from the others, so a field read from the wrong place shows.
expect_values reset_known [list reset_summary $case_folder/reset_known.log] \
    {trials 4 targets_missed 1 reached 11 states 12 unknown 3 missed_states DISCHARGE}
expect_error reset_sum_mismatch [list reset_summary $case_folder/reset_sum_mismatch.log] \
    {counts 2 unknown outputs but its trials add up to 3}
expect_error reset_trial_count [list reset_summary $case_folder/reset_trial_count.log] \
    {counts 5 trials but 4 TRIAL lines}
expect_error reset_state_count [list reset_summary $case_folder/reset_state_count.log] \
    {counts 12 states reached but 11 were listed}
expect_error reset_garbled_trial [list reset_summary $case_folder/reset_garbled_trial.log] \
    {garbled trial line: TRIAL idle_clock_high IDLE two}
expect_error reset_watchdog [list reset_summary $case_folder/reset_watchdog.log] \
    {is not the reset test's summary: WATCHDOG}
expect_error reset_empty [list reset_summary $case_folder/reset_empty.log] {is empty}
expect_error reset_missing [list reset_summary $case_folder/no_such.log] {cannot read}

# KNOWN MISSES
proc check_misses {name log misses expected_status pattern} {
    set status [catch {exec tclsh tools/check_testbench.tcl $log $misses 2>@1} output]
    set code [expr {$status ? [lindex $::errorCode 2] : 0}]
    if {$code ne $expected_status} {
        record $name FAIL "exit $code, not $expected_status: $output"
    } elseif {![regexp -- $pattern $output]} {
        record $name FAIL "wrong message: $output"
    } else {
        record $name PASS "exit $code: [lindex [regexp -all -inline -line {^logic: .*$} $output] end]"
    }
}

check_misses misses_listed $case_folder/bench_one_failure.log $case_folder/misses_beta.txt 0 {listed miss: beta}
check_misses misses_unlisted $case_folder/bench_one_failure.log $case_folder/misses_none.txt 1 \
    {case beta failed and is not a listed miss}
check_misses misses_now_passing $case_folder/bench_one_failure.log $case_folder/misses_gamma.txt 1 \
    {listed miss gamma now passes}
check_misses misses_no_summary $case_folder/bench_no_summary.log $case_folder/misses_beta.txt 1 \
    {is not 'N passed, N failed'}
check_misses misses_missing_log $case_folder/no_such.log $case_folder/misses_beta.txt 2 {cannot read}

# THE BENCH ON COPIES
# Each copy holds what the bench reads, with at most one patch applied.
proc bench_copy {name patch} {
    set folder [file join $::work_folder $name]
    file delete -force $folder
    file mkdir [file join $folder tests] [file join $folder benches]
    foreach path {rtl model benches/logic tests/puf_ctrl_tb.sv} {
        file copy $path [file join $folder $path]
    }
    if {$patch ne ""} {
        exec patch -s -p1 -d $folder -i [file join $::root $patch]
    }
    return $folder
}

proc run_bench {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    cd $folder
    set status [catch {exec tclsh benches/logic/run.tcl 2>@1} output]
    set code [expr {$status ? ([lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : "none") : 0}]
    cd $::root
    array set ::env $saved
    return [list $code $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return none
}

# Expects exit 0 and the given figures.
proc expect_figures {name patch expected} {
    if {[catch {bench_copy $name $patch} folder]} {
        record $name FAIL "copy or patch failed: $folder"
        return
    }
    lassign [run_bench $folder] code output
    if {$code != 0} {
        record $name FAIL "exit $code: [lindex [split $output \n] end]"
        return
    }
    foreach {key value} $expected {
        if {[figure $output $key] ne $value} {
            record $name FAIL "$key is [figure $output $key], not $value"
            return
        }
    }
    record $name PASS "exit 0 with [join $expected { }]"
}

# Expects a non-zero exit with a message that matches pattern.
proc expect_exit {name patch pattern} {
    if {[catch {bench_copy $name $patch} folder]} {
        record $name FAIL "copy or patch failed: $folder"
        return
    }
    lassign [run_bench $folder] code output
    if {$code == 0} {
        record $name FAIL "exit 0: [lindex [split $output \n] end]"
    } elseif {![regexp -- $pattern $output]} {
        record $name FAIL "exit $code with the wrong message: $output"
    } else {
        record $name PASS "exit $code: [lindex [regexp -all -inline -line {^logic: .*$} $output] end]"
    }
}

expect_figures bench_clean "" {failures 0 cases 30 unknown_outputs 0 reset_trials 35 states_reached 12}
# The logic fault leaves SCAN_OUT unknown in the power-on trial and in the trial after it, which
# comes before the first shift-out.
expect_figures bench_scan_out_fault tests/faults/scan_out_reset_dropped.patch {unknown_outputs 2}
expect_exit bench_rtl_does_not_build $case_folder/rtl_does_not_build.patch {puf_ctrl_tb did not build \(exit 1\)(.|\n)*cuont}
expect_exit bench_stops $case_folder/bench_stops.patch {puf_ctrl_tb did not run to its end \(exit 1\)(.|\n)*stopped before its end}
expect_exit bench_reset_summary_dropped $case_folder/reset_summary_dropped.patch {not the reset test's summary}
expect_exit bench_reset_target_missed $case_folder/reset_target_missed.patch {missed 2 of its targets}

if {[catch {bench_copy bench_no_run_folder ""} folder]} {
    record bench_no_run_folder FAIL "copy failed: $folder"
} else {
    set ::env(SIGNOFF_DIR) [file join $root $work_folder no_such_folder]
    cd $folder
    set status [catch {exec tclsh benches/logic/run.tcl 2>@1} output]
    cd $root
    unset ::env(SIGNOFF_DIR)
    if {!$status || ![regexp {the run folder .* does not exist} $output] ||
        [file exists [file join $folder build]]} {
        record bench_no_run_folder FAIL "status $status, or files written: $output"
    } else {
        record bench_no_run_folder PASS "failed as it must and wrote nothing: [lindex [split $output \n] 0]"
    }
}

# SUMMARY
set passed 0
set failed 0
foreach result $results {
    lassign $result name verdict reason
    puts "$verdict $name: $reason"
    if {$verdict eq "PASS"} { incr passed } else { incr failed }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
