#!/usr/bin/env tclsh
# Runs the controller through the macro harness in ngspice with a stub in place of the macro, and checks
# its cycle counts against the controller's own parameters. Run from the project's root after make rtl.

set period 20e-9
set root [pwd]
set folder [file join $root build cosim]
file mkdir $folder

foreach path [list benches/macro_harness.inc build/rtl/puf_ctrl.vvp rtl/puf_ctrl.sv] {
    if {![file readable $path]} {
        puts stderr "test-cosim: $path is missing; run make all first"
        exit 1
    }
}

# CONTROLLER PARAMETERS
set file [open rtl/puf_ctrl.sv]
set rtl [read $file]
close $file
foreach name {WAIT_RAMP DIS_CYCLES WAKE_CYCLES} {
    if {![regexp "parameter\\s+int\\s+$name\\s*=\\s*(\\d+)" $rtl -> value]} {
        puts stderr "test-cosim: no default for $name in rtl/puf_ctrl.sv"
        exit 1
    }
    set parameter($name) $value
}

# STUB MACRO
# Resistors only: the sense outputs read 0, so the controller sees a verify error, which is not judged here.
set ports [list ACLK RD WR DIS WL_PARK HDR_ON SLEEP HOLD_EN ROW0 ROW1 ROW2 ROW3]
for {set i 0} {$i < 16} {incr i} { lappend ports D$i }
for {set i 0} {$i < 16} {incr i} { lappend ports Q$i }
set stub [list ".subckt puf_macro [join $ports] VDD VSS"]
for {set i 0} {$i < 16} {incr i} { lappend stub "rq$i Q$i VSS 1k" }
lappend stub ".ends"

set file [open benches/macro_harness.inc]
set harness [string map [list {$ROOT} $root] [read $file]]
close $file

# DECK
# A use that PWRUP requests inside the discharge after reset, PWRUP low in the hold, a second use
# from a long idle, which wakes for a fresh discharge first, and a reset in its hold with PWRUP high
# through it, followed by a third ramp up to its first access. Controller edges are counted from
# 100 ns on, past its unknown outputs before the first clock. The rail ramps with the periphery
# asleep: SLEEP rises a cycle after each discharge, with HDR_ON when a ramp follows, and falls late
# in the ramp.
set deck [list "Controller cycle counts through the macro harness" ".param vdd=1.2"]
lappend deck ".param t_reset=40e-9 t_up1=1.0e-6 t_down1=10.5e-6 t_up2=12.5e-6 t_reset_low=23.0e-6 t_reset_high=23.2e-6 tm_level=0"
lappend deck {*}$stub $harness
lappend deck ".control" "set num_threads=1" "tran 5n 26.8u"
foreach {name edge} {
    reset "rst_n rise=1" discharge_end "dis fall=1" park "wl_park rise=1" park_end "wl_park fall=1"
    header "hdr_on rise=1" sleep_idle "sleep rise=1" wake "sleep fall=1" first_access "aclk fall=1"
    valid_rise1 "scan_valid rise=1" valid_fall1 "scan_valid fall=1" valid_rise2 "scan_valid rise=2"
    done "done rise=1" sleep_hold "sleep rise=2" hold_en "hold_en rise=1"
    pwrdown "pwrup fall=1" wake_hold "sleep fall=2" hold_en_off "hold_en fall=1"
    discharge "dis rise=1" header_off "hdr_on fall=1"
    discharge_end2 "dis fall=2" sleep_idle2 "sleep rise=3"
    park2 "wl_park rise=2" park_end2 "wl_park fall=2"
    pwrup2 "pwrup rise=2" wake_idle "sleep fall=3" fresh_discharge "dis rise=2"
    fresh_end "dis fall=3" park_fresh "wl_park rise=3" park_end_fresh "wl_park fall=3"
    header2 "hdr_on rise=2" sleep_header2 "sleep rise=4" wake2 "sleep fall=4" first_access2 "aclk fall=65"
    done2 "done rise=2" sleep_hold2 "sleep rise=5" hold_en2 "hold_en rise=2"
    reset_low "rst_n fall=1" reset_sleep "sleep fall=5" reset_hold_en_off "hold_en fall=2"
    reset_discharge "dis rise=3" reset_header_off "hdr_on fall=2" reset_high "rst_n rise=2"
    discharge_end3 "dis fall=4" header3 "hdr_on rise=3" sleep_idle3 "sleep rise=6" wake3 "sleep fall=6"
    park3 "wl_park rise=4" park_end3 "wl_park fall=4"
    first_access3 "aclk fall=129"
} {
    lassign $edge node count
    set delay [expr {$node in {rst_n pwrup} ? 0 : 100e-9}]
    lappend deck "meas tran t_$name when v($node)=0.6 $count td=$delay"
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

# A port count that differs from the controller's is only a warning in ngspice, and the bridges then
# pair the wrong pins, so it fails the run like an error.
set faults {}
foreach line [split $output \n] {
    if {[regexp {mismatched XSPICE/co-simulator|\mError\M} $line]} { lappend faults [string trim $line] }
}

set times [dict create]
foreach line [split $output \n] {
    if {[regexp {^(t_\w+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
        dict set times $name $value
    }
}

# CHECKS
# name, from, to, expected cycles and tolerance in cycles (synchronisers and bridges add up to two)
# The first SLEEP fall after a header rise comes WAIT_RAMP - WAKE_CYCLES - 1 cycles later, so SLEEP
# stays high from idle through that part of the ramp; the first access follows WAKE_CYCLES + 1.5
# cycles after it. A use makes 48 access cycles in its write-back and 16 in its shift-out, so the
# first accesses of the second and third uses are the 65th and 129th ACLK falls.
# WL_PARK covers the last two cycles of each discharge and the first cycle after it.
set wait_ramp $parameter(WAIT_RAMP)
set dis_cycles $parameter(DIS_CYCLES)
set wake_cycles $parameter(WAKE_CYCLES)
set asleep [expr {$wait_ramp - $wake_cycles - 1}]
set awake [expr {$wake_cycles + 1.5}]
set checks [list \
    discharge_after_reset t_reset t_discharge_end $dis_cycles 3 \
    park_before_discharge_end t_park t_discharge_end 2 0.2 \
    park_after_discharge_end t_discharge_end t_park_end 1 0.2 \
    header_after_discharge t_discharge_end t_header 1 0.2 \
    sleep_with_header t_header t_sleep_idle 0 0.2 \
    ramp_asleep t_header t_wake $asleep 0.2 \
    wake_before_access t_wake t_first_access $awake 0.2 \
    wait_ramp t_header t_first_access [expr {$wait_ramp + 0.5}] 0.6 \
    bits_per_row t_valid_rise1 t_valid_fall1 16 0.2 \
    cycles_per_row t_valid_rise1 t_valid_rise2 17 0.2 \
    done_after_header t_header t_done [expr {$wait_ramp + 48 + 272}] 0.6 \
    sleep_with_done t_done t_sleep_hold 0 0.2 \
    hold_en_with_done t_done t_hold_en 0 0.2 \
    sleep_after_pwrdown t_pwrdown t_wake_hold 3 1 \
    hold_en_off_with_wake t_wake_hold t_hold_en_off 0 0.2 \
    wake_before_discharge t_wake_hold t_discharge $wake_cycles 0.2 \
    header_off_with_discharge t_discharge t_header_off 0 0.2 \
    discharge_window t_discharge t_discharge_end2 $dis_cycles 0.2 \
    park_before_discharge_end2 t_park2 t_discharge_end2 2 0.2 \
    park_after_discharge_end2 t_discharge_end2 t_park_end2 1 0.2 \
    sleep_after_discharge2 t_discharge_end2 t_sleep_idle2 1 0.2 \
    wake_after_pwrup2 t_pwrup2 t_wake_idle 3 1 \
    wake_before_fresh_discharge t_wake_idle t_fresh_discharge $wake_cycles 0.2 \
    fresh_discharge_window t_fresh_discharge t_fresh_end $dis_cycles 0.2 \
    park_before_fresh_discharge_end t_park_fresh t_fresh_end 2 0.2 \
    park_after_fresh_discharge_end t_fresh_end t_park_end_fresh 1 0.2 \
    header_after_fresh_discharge t_fresh_end t_header2 1 0.2 \
    header_after_pwrup2 t_pwrup2 t_header2 [expr {3 + $wake_cycles + $dis_cycles + 1}] 1 \
    sleep_with_header2 t_header2 t_sleep_header2 0 0.2 \
    ramp_asleep2 t_header2 t_wake2 $asleep 0.2 \
    wake_before_access2 t_wake2 t_first_access2 $awake 0.2 \
    sleep_with_done2 t_done2 t_sleep_hold2 0 0.2 \
    hold_en_with_done2 t_done2 t_hold_en2 0 0.2 \
    sleep_with_reset t_reset_low t_reset_sleep 0 0.1 \
    hold_en_off_with_reset t_reset_low t_reset_hold_en_off 0 0.1 \
    discharge_with_reset t_reset_low t_reset_discharge 0 0.1 \
    header_off_with_reset t_reset_low t_reset_header_off 0 0.1 \
    discharge_after_release t_reset_high t_discharge_end3 [expr {$dis_cycles + 1.5}] 1 \
    park_before_discharge_end3 t_park3 t_discharge_end3 2 0.2 \
    park_after_discharge_end3 t_discharge_end3 t_park_end3 1 0.2 \
    header_after_release t_discharge_end3 t_header3 1 0.2 \
    sleep_with_header3 t_header3 t_sleep_idle3 0 0.2 \
    ramp_asleep3 t_header3 t_wake3 $asleep 0.2 \
    wake_before_access3 t_wake3 t_first_access3 $awake 0.2]

set passed 0
set failed 0
foreach fault $faults {
    puts "FAIL ngspice: $fault"
    incr failed
}
foreach {check from to cycles slack} $checks {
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
