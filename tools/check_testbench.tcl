#!/usr/bin/env tclsh
# Usage: check_testbench.tcl LOG MISSES
# Fails on a missing summary, on any failed case not listed in MISSES, and on a listed miss that passes.

lassign $argv log_path misses_path
if {$log_path eq "" || $misses_path eq ""} {
    puts stderr "usage: check_testbench.tcl LOG MISSES"
    exit 2
}
foreach path [list $log_path $misses_path] {
    if {![file readable $path]} {
        puts stderr "check_testbench: cannot read $path"
        exit 2
    }
}

set file [open $log_path]
set lines [split [string trim [read $file]] \n]
close $file

set listed {}
set file [open $misses_path]
foreach line [split [read $file] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lappend listed [lindex $line 0]
}
close $file

# SUMMARY
set summary [lindex $lines end]
if {![regexp {^(\d+) passed, (\d+) failed$} $summary -> passed failed]} {
    puts stderr "check_testbench: the last line of $log_path is not 'N passed, N failed': $summary"
    exit 1
}

# CASES
set failed_cases {}
set passed_cases {}
# A case line is 'PASS name', 'FAIL name: reason' or either with a note in brackets after the name,
# so the name ends at the first space or colon.
foreach line $lines {
    if {[regexp {^FAIL\s+([^\s:]+)} $line -> name]} { lappend failed_cases $name }
    if {[regexp {^PASS\s+([^\s:]+)} $line -> name]} { lappend passed_cases $name }
}
if {[llength $failed_cases] != $failed} {
    puts stderr "check_testbench: the summary counts $failed failures but [llength $failed_cases] FAIL lines were printed"
    exit 1
}

set status 0
foreach name $failed_cases {
    if {$name in $listed} {
        puts "listed miss: $name"
    } else {
        puts stderr "check_testbench: case $name failed and is not a listed miss"
        set status 1
    }
}
foreach name $listed {
    if {$name in $passed_cases} {
        puts stderr "check_testbench: listed miss $name now passes; take it off the list"
        set status 1
    } elseif {$name ni $failed_cases} {
        puts stderr "check_testbench: listed miss $name was not run"
        set status 1
    }
}
exit $status
