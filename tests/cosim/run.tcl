#!/usr/bin/env tclsh
# Runs the controller through the macro harness in ngspice with a stub in place of the macro, and checks
# its cycle counts against the controller's own parameters. Run from the project's root after make rtl.

set period 20e-9
set root [pwd]
set folder [file join $root build cosim]
file mkdir $folder

foreach path [list benches/macro_harness.inc build/rtl/puf_ctrl.vvp] {
    if {![file readable $path]} {
        puts stderr "test-cosim: $path is missing; run make all first"
        exit 1
    }
}

# STUB MACRO
# Resistors only: the sense outputs read 0, so the controller sees a verify error, which is not judged here.
set ports [list ACLK RD WR DIS HDR_ON SLEEP ROW0 ROW1 ROW2 ROW3]
for {set i 0} {$i < 16} {incr i} { lappend ports D$i }
for {set i 0} {$i < 16} {incr i} { lappend ports Q$i }
set stub [list ".subckt puf_macro [join $ports] VDD VSS"]
for {set i 0} {$i < 16} {incr i} { lappend stub "rq$i Q$i VSS 1k" }
lappend stub ".ends"

set file [open benches/macro_harness.inc]
set harness [string map [list {$ROOT} $root] [read $file]]
close $file

set deck [list "Controller cycle counts through the macro harness" ".param vdd=1.2"]
lappend deck ".param t_reset=40e-9 t_up1=1.5e-6 t_down1=1e-3 t_up2=2e-3 t_reset_low=3e-3 t_reset_high=4e-3 tm_level=0"
lappend deck {*}$stub $harness
lappend deck ".control" "set num_threads=1" "tran 5n 10.2u"
foreach {name edge} {
    reset "v(rst_n)=0.6 rise=1" discharge_end "v(dis)=0.6 fall=1" pwrup "v(pwrup)=0.6 rise=1"
    header "v(hdr_on)=0.6 rise=1" first_access "v(aclk)=0.6 fall=1" valid_rise1 "v(scan_valid)=0.6 rise=1"
    valid_fall1 "v(scan_valid)=0.6 fall=1" valid_rise2 "v(scan_valid)=0.6 rise=2" done "v(done)=0.6 rise=1"
} {
    lappend deck "meas tran t_$name when $edge"
}
lappend deck ".endc" ".end"
set file [open [file join $folder cycles.sp] w]
puts $file [join $deck \n]
close $file
set file [open [file join $folder .spiceinit] w]
puts $file "set num_threads=1"
close $file

set cwd [pwd]
cd $folder
catch {exec ngspice -b cycles.sp 2>@1} output
cd $cwd
set file [open [file join $folder cycles.log] w]
puts $file $output
close $file

set times [dict create]
foreach line [split $output \n] {
    if {[regexp {^(t_\w+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
        dict set times $name $value
    }
}

# CHECKS
# name, from, to, expected cycles and tolerance in cycles (synchronisers and bridges add up to two)
set passed 0
set failed 0
foreach {check from to cycles slack} {
    discharge_after_reset t_reset t_discharge_end 64 3
    header_after_pwrup t_pwrup t_header 3 1
    wait_ramp t_header t_first_access 96.5 0.6
    bits_per_row t_valid_rise1 t_valid_fall1 16 0.2
    cycles_per_row t_valid_rise1 t_valid_rise2 17 0.2
    done_after_header t_header t_done 416 0.6
} {
    if {![dict exists $times $from] || ![dict exists $times $to]} {
        puts "FAIL $check: the measure of $from or $to found no edge"
        incr failed
        continue
    }
    set measured [expr {([dict get $times $to] - [dict get $times $from]) / $period}]
    if {abs($measured - $cycles) <= $slack} {
        puts [format "PASS %s: %.2f cycles" $check $measured]
        incr passed
    } else {
        puts [format "FAIL %s: %.2f cycles, expected %s within %s" $check $measured $cycles $slack]
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
