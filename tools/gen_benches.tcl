#!/usr/bin/env tclsh
# Writes the macro-level sign-off decks under benches/; run from the project's root.

set rows 16
set columns 16
set period 20e-9

# TIMELINE
# Reset is released at 40 ns and the controller then discharges for 64 cycles, so the first PWRUP
# rise comes after 1.4 us. A use (sync, ramp wait, write-back, shift-out) ends near 9.9 us.
set t_reset 40e-9
set t_up1 1.5e-6
set t_down1 10.1e-6
set t_up2 11.6e-6
set t_sequence_stop 13.75e-6
# Edges that a deck does not use go past its end, each at its own time, so that every PWL stays monotonic.
set t_never1 1e-3
set t_never2 2e-3
set t_never3 3e-3
set t_never4 4e-3

proc emit {path lines} {
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

proc cell_nodes {} {
    global rows columns
    set nodes {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lappend nodes xdut.xcore.xr${r}c${c}.q xdut.xcore.xr${r}c${c}.qb
        }
    }
    return $nodes
}

# TIME STEP
# The PSP devices' charges do enter the truncation error, but each is judged against chgtol, and the
# default of 1e-14 C lies above every charge of a cell, so at the default options the step grows to the
# tran step wherever only cells move. 5 ns keeps the idle cycles cheap. The read deck keeps 1 ns for its
# timing. benches/response.sp and benches/macro_harness.inc are written by hand.

# CONTROL SNIPPETS
# Each loop sets rr and cc so that node names can be built as xr{$rr}c{$cc}.

proc loop_cells {body} {
    global rows columns
    set lines {}
    lappend lines "let r = 0"
    lappend lines "while r < $rows"
    lappend lines "  set rr = \"\$&r\""
    lappend lines "  let c = 0"
    lappend lines "  while c < $columns"
    lappend lines "    set cc = \"\$&c\""
    foreach line $body { lappend lines "    $line" }
    lappend lines "    let c = c + 1"
    lappend lines "  end"
    lappend lines "  let r = r + 1"
    lappend lines "end"
    return $lines
}

# Sets <name> (1 when q is above qb) for the current cell at time <time>, and <name>_mv, the split.
proc probe {name time} {
    return [list \
        "meas tran ${name}_q find v(xdut.xcore.xr{\$rr}c{\$cc}.q) at=\$&$time" \
        "meas tran ${name}_qb find v(xdut.xcore.xr{\$rr}c{\$cc}.qb) at=\$&$time" \
        "let $name = ${name}_q gt ${name}_qb" \
        "let ${name}_mv = abs(${name}_q - ${name}_qb) * 1000"]
}

proc header {title} {
    return [list $title ".include ../circuits/puf_macro.sp" ".include ../circuits/puf_core.sp"]
}

proc timeline {reset up1 down1 up2 reset_low reset_high tm stop} {
    return [list \
        ".param t_reset=$reset t_up1=$up1 t_down1=$down1 t_up2=$up2" \
        ".param t_reset_low=$reset_low t_reset_high=$reset_high tm_level=$tm t_stop=$stop" \
        ".include macro_harness.inc"]
}

proc control_start {stop} {
    set saves [list v(vdd) i(vsupply) pwrup rst_n dis aclk hdr_on scan_out scan_valid done fail xdut.vdda xdut.wl0 {*}[cell_nodes]]
    set lines {}
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "* ngspice cuts trtol from 7 to 1 for the whole circuit once a bridge is present, which took"
    lappend lines "* more than 12 minutes for a use at tt; xtrtol keeps the value that the other benches run with."
    lappend lines "set xtrtol=7"
    lappend lines "set numdgt=10"
    set chunk {}
    foreach node $saves {
        lappend chunk $node
        if {[llength $chunk] == 16} {
            lappend lines "save [join $chunk]"
            set chunk {}
        }
    }
    if {[llength $chunk]} { lappend lines "save [join $chunk]" }
    lappend lines "tran 5n $stop"
    lappend lines ""
    lappend lines "* LEVELS"
    lappend lines "meas tran vdd_level find v(vdd) at=5n"
    lappend lines "let half = vdd_level / 2"
    return $lines
}

# Power-up number <n>: the state is probed 1 ns before the first access after PWRUP rise <edge>.
proc powerup_probe {n edge} {
    set lines {}
    lappend lines ""
    lappend lines "* POWER-UP $n"
    lappend lines "meas tran t_access$n when v(aclk)=\$&half fall=1 td=$edge"
    lappend lines "let t_probe$n = t_access$n - 1n"
    lappend lines "meas tran t_wordline$n when v(xdut.wl0)=\$&half rise=1 td=$edge"
    lappend lines "meas tran vdda_first_wl$n find v(xdut.vdda) at=\$&t_wordline$n"
    return $lines
}

proc hamming {n} {
    set lines {}
    lappend lines "let ones$n = 0"
    lappend lines "let split_sum$n = 0"
    set body [probe p$n t_probe$n]
    lappend body "let ones$n = ones$n + p$n" "let split_sum$n = split_sum$n + p${n}_mv"
    lappend lines {*}[loop_cells $body]
    lappend lines "let hw$n = ones$n / 256"
    lappend lines "let split_mv$n = split_sum$n / 256"
    return $lines
}

# Serial response against the first probe: bit c of row r is sampled mid-cycle after the r-th SCAN_VALID rise.
proc stream_check {} {
    global period
    set lines {}
    lappend lines ""
    lappend lines "* SERIAL RESPONSE"
    lappend lines "meas tran t_done when v(done)=\$&half rise=1 td=\$&t_up1_value"
    lappend lines "let stream_errors = 0"
    lappend lines "let r = 0"
    lappend lines "while r < 16"
    lappend lines "  set rr = \"\$&r\""
    lappend lines "  let rise_count = r + 1"
    lappend lines "  meas tran t_row when v(scan_valid)=\$&half rise=\$&rise_count td=\$&t_up1_value"
    lappend lines "  let c = 0"
    lappend lines "  while c < 16"
    lappend lines "    set cc = \"\$&c\""
    lappend lines "    let t_bit = t_row + (c + 0.5) * $period"
    lappend lines "    meas tran bit find v(scan_out) at=\$&t_bit"
    foreach line [probe p1 t_probe1] { lappend lines "    $line" }
    lappend lines "    let stream_errors = stream_errors + ((bit gt half) ne p1)"
    lappend lines "    let c = c + 1"
    lappend lines "  end"
    lappend lines "  let r = r + 1"
    lappend lines "end"
    return $lines
}

# After write-back every cell must hold the inverse of its first power-up state. The probe comes in the
# precharge half of the first shift-out read, before its word line rises.
proc readback_check {} {
    set lines {}
    lappend lines ""
    lappend lines "* WRITE-BACK"
    lappend lines "meas tran t_shift when v(scan_valid)=\$&half rise=1 td=\$&t_up1_value"
    lappend lines "let t_written = t_shift - 15n"
    lappend lines "let wrong_cells = 0"
    set body [probe p1 t_probe1]
    lappend body {*}[probe w t_written]
    lappend body "let wrong_cells = wrong_cells + (w eq p1)"
    lappend lines {*}[loop_cells $body]
    lappend lines "meas tran fail_level find v(fail) at=\$&t_done"
    lappend lines "let readback_errors = wrong_cells + (fail_level gt half)"
    return $lines
}

# Largest |V| of the 512 nodes 1 us after DIS rises, and when the last node fell through 50 mV. A node
# still above 50 mV at the check counts as stuck and holds the time at the full 1 us.
proc discharge_check {} {
    set lines {}
    lappend lines ""
    lappend lines "* DISCHARGE"
    lappend lines "meas tran t_discharge when v(dis)=\$&half rise=1 td=\$&t_down1_value"
    lappend lines "let t_check = t_discharge + 1u"
    lappend lines "let discharge_max = 0"
    lappend lines "let t_last = t_discharge"
    lappend lines "let stuck_nodes = 0"
    set body {}
    foreach side {q qb} {
        lappend body "meas tran node_start find v(xdut.xcore.xr{\$rr}c{\$cc}.$side) at=\$&t_discharge"
        lappend body "meas tran node_end find v(xdut.xcore.xr{\$rr}c{\$cc}.$side) at=\$&t_check"
        lappend body "let discharge_max = max(discharge_max, abs(node_end))"
        lappend body "if node_end ge 0.05"
        lappend body "  let stuck_nodes = stuck_nodes + 1"
        lappend body "  let t_last = max(t_last, t_check)"
        lappend body "else"
        lappend body "  if node_start gt 0.05"
        lappend body "    meas tran t_cross when v(xdut.xcore.xr{\$rr}c{\$cc}.$side)=0.05 fall=1 td=\$&t_discharge"
        lappend body "    let t_last = max(t_last, t_cross)"
        lappend body "  end"
        lappend body "end"
    }
    lappend lines {*}[loop_cells $body]
    lappend lines "let discharge_max_mv = discharge_max * 1000"
    lappend lines "let discharge_last_ns = (t_last - t_discharge) * 1e9"
    return $lines
}

proc compare_powerups {} {
    set lines {}
    lappend lines ""
    lappend lines "* SECOND POWER-UP AGAINST THE FIRST"
    lappend lines "let powerup_diff_bits = 0"
    set body [probe p1 t_probe1]
    lappend body {*}[probe p2 t_probe2]
    lappend body "let powerup_diff_bits = powerup_diff_bits + (p1 ne p2)"
    lappend lines {*}[loop_cells $body]
    return $lines
}

proc report {names} {
    set lines {}
    lappend lines ""
    lappend lines "* FIGURES"
    foreach name $names {
        lappend lines "echo \"$name = \$&$name\""
    }
    return $lines
}

# SEQUENCE
set lines [header "Humvert sequence on transistors with the controller"]
lappend lines {*}[timeline $t_reset $t_up1 $t_down1 $t_up2 $t_never1 $t_never2 0 $t_sequence_stop]
lappend lines {*}[control_start $t_sequence_stop]
lappend lines "let t_up1_value = $t_up1" "let t_down1_value = $t_down1"
lappend lines {*}[powerup_probe 1 $t_up1] {*}[hamming 1]
lappend lines {*}[stream_check] {*}[readback_check] {*}[discharge_check]
lappend lines {*}[powerup_probe 2 $t_up2] {*}[compare_powerups]
lappend lines "" "* ENERGY" "meas tran supply_charge integ i(vsupply) from=$t_up1 to=\$&t_probe2"
lappend lines "let energy_pj = -supply_charge * vdd_level * 1e12"
lappend lines {*}[report {stream_errors readback_errors discharge_max_mv discharge_last_ns stuck_nodes powerup_diff_bits energy_pj hw1 split_mv1 vdda_first_wl1 vdda_first_wl2}]
lappend lines ".endc" ".end"
emit benches/sequence.sp $lines

# RESET IN THE HOLD
# RST_N pulses low for 200 ns while PWRUP stays high; the controller must discharge before the next power-up.
set t_reset_low 10.1e-6
set t_reset_high 10.3e-6
set lines [header "Humvert reset in the hold, then a power-up"]
lappend lines {*}[timeline $t_reset $t_up1 $t_never1 $t_never2 $t_reset_low $t_reset_high 0 $t_sequence_stop]
lappend lines {*}[control_start $t_sequence_stop]
lappend lines "let t_up1_value = $t_up1"
lappend lines {*}[powerup_probe 1 $t_up1] {*}[hamming 1]
lappend lines {*}[powerup_probe 2 $t_reset_high] {*}[compare_powerups]
lappend lines {*}[report {powerup_diff_bits hw1 split_mv1 vdda_first_wl1 vdda_first_wl2}]
lappend lines ".endc" ".end"
emit benches/reset_hold.sp $lines

# DIRECT PIN DRIVE
# Benches without the controller drive the macro's pins from PWL sources through 200 ohm, with
# 100 ps edges, on the controller's own clock grid: an access cycle starts at a rising CLK edge,
# ACLK falls 10 ns later and rises at the next edge.

proc pwl {events} {
    set levels [dict create]
    foreach event $events {
        lassign $event time next
        dict set levels [format %.4e $time] $next
    }
    set points {0}
    set level [dict get $levels [format %.4e 0]]
    lappend points "{$level*vdd}"
    foreach time [lsort -real [dict keys $levels]] {
        set next [dict get $levels $time]
        if {$next == $level} continue
        lappend points [format %.4e $time] "{$level*vdd}" [format %.4e [expr {$time + 100e-12}]] "{$next*vdd}"
        set level $next
    }
    return "pwl([join $points])"
}

# accesses: list of {start kind row data}, kind read or write, data a 16-bit integer
proc pin_sources {t_discharge_end t_header accesses} {
    global period
    set pins [dict create aclk {{0 1}} rd {{0 0}} wr {{0 0}} dis [list {0 1} [list $t_discharge_end 0]] \
        hdr_on [list {0 0} [list $t_header 1]]]
    for {set i 0} {$i < 4} {incr i} { dict set pins row$i {{0 0}} }
    for {set i 0} {$i < 16} {incr i} { dict set pins d$i {{0 0}} }
    foreach access $accesses {
        lassign $access start kind row data
        set stop [expr {$start + $period}]
        dict lappend pins aclk [list [expr {$start + $period / 2}] 0] [list $stop 1]
        dict lappend pins [expr {$kind eq "read" ? "rd" : "wr"}] [list $start 1] [list $stop 0]
        for {set i 0} {$i < 4} {incr i} {
            dict lappend pins row$i [list $start [expr {($row >> $i) & 1}]]
        }
        if {$kind eq "write"} {
            for {set i 0} {$i < 16} {incr i} {
                dict lappend pins d$i [list $start [expr {($data >> $i) & 1}]]
            }
        }
    }
    set lines {}
    lappend lines "* PINS"
    lappend lines "* The source feeds VDD directly. Behind 0.2 to 2 ohm, with or without decoupling, the first"
    lappend lines "* rail ramp of the whole macro stopped with 'timestep too small' on node vdd."
    lappend lines "vsupply vdd 0 {vdd}"
    foreach pin [dict keys $pins] {
        lappend lines "v$pin ${pin}_source 0 [pwl [dict get $pins $pin]]"
        lappend lines "r$pin ${pin}_source $pin 200"
    }
    set outputs {}
    for {set i 0} {$i < 16} {incr i} {
        lappend lines "cq$i q$i 0 5f"
        lappend outputs q$i
    }
    set rows {}
    set data {}
    for {set i 0} {$i < 4} {incr i} { lappend rows row$i }
    for {set i 0} {$i < 16} {incr i} { lappend data d$i }
    lappend lines "xdut aclk rd wr dis hdr_on [join $rows] [join $data] [join $outputs] vdd 0 puf_macro"
    return $lines
}

proc direct_header {title} {
    return [list $title ".include ../circuits/puf_macro.sp" ".include ../circuits/puf_core.sp"]
}

proc direct_control {stop extra {cells 1}} {
    set lines {}
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set numdgt=10"
    set saves [list v(vdd) i(vsupply) aclk dis hdr_on xdut.vdda xdut.wl0 xdut.wl1 {*}$extra]
    if {$cells} { lappend saves {*}[cell_nodes] }
    set chunk {}
    foreach node $saves {
        lappend chunk $node
        if {[llength $chunk] == 16} { lappend lines "save [join $chunk]"; set chunk {} }
    }
    if {[llength $chunk]} { lappend lines "save [join $chunk]" }
    return $lines
}

# The discharge is released at 100 ns, the header turns on one cycle later, and the first access comes
# WAIT_RAMP cycles after that, as in the controller.
set t_release 100e-9
set t_header 120e-9
set t_first [format %.4e [expr {$t_header + 96 * $period}]]

# POWERUP
set lines [direct_header "Humvert power-up of the header and core"]
lappend lines {*}[pin_sources $t_release $t_header [list [list $t_first read 0 0]]]
set t_stop [format %.4e [expr {$t_first + 2 * $period}]]
lappend lines {*}[direct_control $t_stop {}]
lappend lines "tran 5n $t_stop"
lappend lines "meas tran vdd_level find v(vdd) at=5n" "let half = vdd_level / 2"
lappend lines "meas tran t_access1 when v(aclk)=\$&half fall=1" "let t_probe1 = t_access1 - 1n"
lappend lines "meas tran t_wordline1 when v(xdut.wl0)=\$&half rise=1" "meas tran vdda_first_wl find v(xdut.vdda) at=\$&t_wordline1"
lappend lines {*}[hamming 1]
lappend lines "let hw = hw1" "let split_mv = split_mv1"
lappend lines {*}[report {hw split_mv vdda_first_wl}]
lappend lines ".endc" ".end"
emit benches/powerup.sp $lines

# TEMPDRIFT
# One power-up at each temperature, in one run so that every ramp sees the same mismatch draw. The state
# is probed 1.2 us after the header turns on, once the rail is settled at every temperature.
set temperatures {-40 -5 25 60 110}
set t_probe [format %.4e [expr {$t_header + 1.2e-6}]]
set t_stop [format %.4e [expr {$t_probe + 20e-9}]]
set lines [direct_header "Humvert power-up state against temperature"]
lappend lines {*}[pin_sources $t_release $t_header {}]
lappend lines {*}[direct_control $t_stop {}]
set plot 0
foreach temperature $temperatures {
    incr plot
    lappend lines "option temp=$temperature" "tran 5n $t_stop"
    dict set plots $temperature tran$plot
}
lappend lines "setplot const" "let differ_cold = 0" "let differ_hot = 0" "let differ_any = 0" "let split_sum = 0"
set reference [dict get $plots 25]
set body {}
lappend body "setplot $reference"
lappend body "meas tran state_q find v(xdut.xcore.xr{\$rr}c{\$cc}.q) at=$t_probe"
lappend body "meas tran state_qb find v(xdut.xcore.xr{\$rr}c{\$cc}.qb) at=$t_probe"
lappend body "setplot const"
lappend body "let reference = $reference.state_q gt $reference.state_qb"
lappend body "let split_sum = split_sum + abs($reference.state_q - $reference.state_qb)"
lappend body "let moved = 0"
foreach temperature $temperatures {
    if {$temperature == 25} continue
    set plot [dict get $plots $temperature]
    lappend body "setplot $plot"
    lappend body "meas tran state_q find v(xdut.xcore.xr{\$rr}c{\$cc}.q) at=$t_probe"
    lappend body "meas tran state_qb find v(xdut.xcore.xr{\$rr}c{\$cc}.qb) at=$t_probe"
    lappend body "setplot const"
    lappend body "let flipped = ($plot.state_q gt $plot.state_qb) ne reference"
    if {$temperature == -40} { lappend body "let differ_cold = differ_cold + flipped" }
    if {$temperature == 110} { lappend body "let differ_hot = differ_hot + flipped" }
    lappend body "let moved = moved + flipped"
}
lappend body "let differ_any = differ_any + (moved gt 0)"
lappend lines {*}[loop_cells $body]
lappend lines "let cold_pct = differ_cold / 2.56" "let hot_pct = differ_hot / 2.56"
lappend lines "let any_pct = differ_any / 2.56" "let split_mv = split_sum / 256 * 1000"
lappend lines {*}[report {cold_pct hot_pct any_pct split_mv}]
lappend lines ".endc" ".end"
emit benches/tempdrift.sp $lines

# READ
# A checkerboard is written into rows 0 and 1, then rows 0, 1 and 0 are read, so that in the last two
# reads every sense output changes, once in each direction.
set t_first [format %.4e [expr {$t_header + 50 * $period}]]
set accesses {}
set plan [list {write 0 0x5555} {write 1 0xAAAA} {read 0 0} {read 1 0} {read 0 0}]
set index 0
foreach step $plan {
    lassign $step kind row data
    lappend accesses [list [expr {$t_first + $index * $period}] $kind $row [expr {$data}]]
    incr index
}
set t_stop [format %.4e [expr {$t_first + ($index + 1) * $period}]]
set extra {xdut.sae}
for {set c 0} {$c < $columns} {incr c} { lappend extra xdut.sense$c xdut.xcore.bl$c xdut.xcore.blb$c }
set lines [direct_header "Humvert read access of the core with decoder and timer"]
lappend lines {*}[pin_sources $t_release $t_header $accesses]
lappend lines {*}[direct_control $t_stop $extra 0]
lappend lines "tran 1n $t_stop"
lappend lines "meas tran vdd_level find v(vdd) at=5n" "let half = vdd_level / 2"
lappend lines "let access_worst = 0" "let read_errors = 0" "let split_sum = 0"
foreach {read wordline expect_odd} {4 1 1 5 0 0} {
    set t_cycle [format %.4e [expr {$t_first + ($read - 1) * $period}]]
    lappend lines "meas tran t_wordline when v(xdut.wl$wordline)=\$&half rise=1 td=$t_cycle"
    lappend lines "meas tran t_sense when v(xdut.sae)=\$&half rise=1 td=$t_cycle"
    lappend lines "let c = 0"
    lappend lines "while c < 16"
    lappend lines "  set cc = \"\$&c\""
    lappend lines "  meas tran t_out when v(xdut.sense{\$cc})=\$&half cross=1 td=\$&t_wordline"
    lappend lines "  let access_worst = max(access_worst, t_out - t_wordline)"
    lappend lines "  meas tran bit_line find v(xdut.xcore.bl{\$cc}) at=\$&t_sense"
    lappend lines "  meas tran bit_line_bar find v(xdut.xcore.blb{\$cc}) at=\$&t_sense"
    lappend lines "  let split_sum = split_sum + abs(bit_line - bit_line_bar)"
    lappend lines "  meas tran level find v(xdut.sense{\$cc}) at=[format %.4e [expr {$t_cycle + $period - 0.5e-9}]]"
    lappend lines "  let expected = (c + 1 - $expect_odd) - 2 * floor((c + 1 - $expect_odd) / 2)"
    lappend lines "  let read_errors = read_errors + ((level gt half) ne expected)"
    lappend lines "  let c = c + 1"
    lappend lines "end"
}
lappend lines "let access_ns = access_worst * 1e9" "let split_mv = split_sum / 32 * 1000"
lappend lines {*}[report {access_ns split_mv read_errors}]
lappend lines ".endc" ".end"
emit benches/read.sp $lines

# STANDBY
# The array holds its power-up state with every pin static, so the supply current is leakage alone. A
# cell leaks the same holding either value, because it is symmetric, so this stands for the inverse too.
set t_window [format %.4e [expr {$t_header + 1.5e-6}]]
set t_stop [format %.4e [expr {$t_header + 2.0e-6}]]
set lines [direct_header "Humvert standby current with the clock stopped"]
lappend lines {*}[pin_sources $t_release $t_header {}]
lappend lines {*}[direct_control $t_stop {} 0]
lappend lines "tran 5n $t_stop"
lappend lines "meas tran supply_current avg i(vsupply) from=$t_window to=$t_stop"
lappend lines "meas tran vdda_hold find v(xdut.vdda) at=$t_stop"
lappend lines "let idd_ua = -supply_current * 1e6"
lappend lines {*}[report {idd_ua vdda_hold}]
lappend lines ".endc" ".end"
emit benches/standby.sp $lines
