#!/usr/bin/env tclsh
# Usage: check_testbench.tcl LOG MISSES
# Fails on a missing summary, on any failed case not listed in MISSES, and on a listed miss that passes.

source [file join [file dirname [info script]] .. benches logic logs.tcl]

lassign $argv log_path misses_path
if {[llength $argv] != 2} {
    puts stderr "usage: check_testbench.tcl LOG MISSES"
    exit 2
}
foreach path [list $log_path $misses_path] {
    if {![file isfile $path] || ![file readable $path]} {
        puts stderr "check_testbench: cannot read $path"
        exit 2
    }
}

set listed {}
set file [open $misses_path]
foreach line [split [read $file] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lappend listed [lindex $line 0]
}
close $file

# SUMMARY AND CASES
if {[catch {testbench_summary $log_path} summary]} {
    puts stderr "check_testbench: $summary"
    exit 1
}
set failed_cases [dict get $summary failed_cases]
set passed_cases [dict get $summary passed_cases]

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
