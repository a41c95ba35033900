#!/usr/bin/env tclsh
# Runs the measurement code of the macro benches on stand-in netlists with known waveforms; run from the project's root.

set case_folder tests/cases/measure
set work_folder build/measure
set rows 16
set columns 16
set period 20e-9
set ramp 0.84e-6
set vdd 1.2
set simulations_at_once 2
set run_timeout 120

# Cell levels at the power-up probe. The two states are given unequal splits (600 mV and 800 mV),
# so a mean split that ignores the state or swaps q and qb gives a different figure.
set probe_levels {1 {0.9 0.3} 0 {0.2 1.0}}

# CONTROLLER TIMELINES
# Clock rises at 10 ns + k * 20 ns. Controller outputs follow a rising edge by 0.3 ns, and ACLK falls
# half a cycle after the start of an access. The times follow puf_ctrl through the harness for the
# deck's PWRUP and RST_N edges, as the co-simulation gives them: the discharge after the reset at
# 40 ns ends at 1.35 us and SLEEP rises a cycle later; HDR_ON rises 2.5 cycles after PWRUP with SLEEP
# already high, and SLEEP falls WAKE_CYCLES + 1 cycles before the start of the first access (first).
# wake is when SLEEP and HOLD_EN fall to leave the hold, by PWRUP low or by reset; DIS rises
# WAKE_CYCLES later, or with them under reset. sleep2 is when SLEEP rises after that discharge: a
# cycle after DIS falls, or with HDR_ON where PWRUP was already high.
set timelines {
    sequence {
        pwrup {1.5e-6 10.1e-6 11.6e-6} reset {} header 1.55e-6 first 3.47e-6
        wake 10.15e-6 discharge {10.31e-6 11.59e-6} sleep2 11.61e-6 header2 11.65e-6 first2 13.57e-6
    }
    response {
        pwrup {1.5e-6} reset {} header 1.55e-6 first 3.47e-6
        wake {} discharge {} sleep2 {} header2 {} first2 {}
    }
    reset_hold {
        pwrup {1.5e-6} reset {10.1e-6 10.3e-6} header 1.55e-6 first 3.47e-6
        wake 10.1e-6 discharge {10.1e-6 11.61e-6} sleep2 11.63e-6 header2 11.63e-6 first2 13.55e-6
    }
}
set controller_benches [dict keys $timelines]
set output_delay 0.3e-9
set reset_discharge_end 1.35e-6

# The controller's wake-up in cycles, from its default in the RTL.
set file [open rtl/puf_ctrl.sv]
set rtl [read $file]
close $file
if {![regexp {parameter\s+int\s+WAKE_CYCLES\s*=\s*(\d+)} $rtl -> wake_cycles]} {
    error "no default for WAKE_CYCLES in rtl/puf_ctrl.sv"
}

# Circuit includes each deck must have. The read, powerup and tempdrift benches instantiate the core
# and its neighbours without the macro.
set circuit_includes {default {macro core} read {core} powerup {core} tempdrift {core}}

# CASE FILES
proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc strip_comments {text} {
    set kept {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} continue
        append kept $line \n
    }
    return $kept
}

proc read_case {path} {
    set case [dict create]
    foreach {key value} [strip_comments [read_text $path]] { dict set case $key $value }
    return $case
}

proc case_value {case key {default {}}} {
    if {[dict exists $case $key]} { return [dict get $case $key] }
    return $default
}

# A pattern is sixteen 16-bit words, row 0 first, column c in bit c; a single name reads it from a file.
proc pattern_bits {case key} {
    global case_folder rows columns
    set words [case_value $case $key]
    if {[llength $words] == 1} {
        set words [strip_comments [read_text [file join $case_folder $words]]]
    }
    if {[llength $words] != $rows} { error "$key needs $rows words" }
    set bits [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            dict set bits $r,$c [expr {([lindex $words $r] >> $c) & 1}]
        }
    }
    return $bits
}

proc flip_cells {bits cells} {
    foreach cell $cells {
        lassign $cell r c
        dict set bits $r,$c [expr {1 - [dict get $bits $r,$c]}]
    }
    return $bits
}

# WAVEFORMS
# Points are flat {time level} lists. A change holds the last level until its time and reaches the new
# one 100 ps later.
proc steps {start changes} {
    set points [list 0 $start]
    set level $start
    foreach change $changes {
        lassign $change time next
        if {$next == $level} continue
        lappend points $time $level [expr {$time + 100e-12}] $next
        set level $next
    }
    return $points
}

proc pwl {points} {
    set last -1
    set text {}
    set count 0
    foreach {time level} $points {
        if {$time <= $last} { error "PWL time $time does not follow $last" }
        set last $time
        if {$count && $count % 6 == 0} { append text "\n+ " }
        append text [format "%.10g %.6g " $time $level]
        incr count
    }
    return "pwl([string trimright $text])"
}

# SUPPLY LOAD
# The load is a resistor from VDD to a PWL sink, and VDD is fed straight from the supply source, as in
# the harness. Each pulse has 1 ns edges, so its charge is amps * (stop - start).
proc load_lines {pulses} {
    global vdd
    set resistance 10e3
    set points [list 0 $vdd]
    foreach pulse [lsort -real -index 0 $pulses] {
        lassign $pulse start stop amps
        set sink [expr {$vdd - $amps * $resistance}]
        lappend points $start $vdd [expr {$start + 1e-9}] $sink $stop $sink [expr {$stop + 1e-9}] $vdd
    }
    return [list \
        "rload vdd sink 10k   ; 1 V across it is 100 uA" \
        "vsink sink vss [pwl $points]"]
}

# STAND-IN MACRO
proc macro_ports {} {
    set ports {aclk rd wr dis wl_park hdr_on sleep hold_en row0 row1 row2 row3}
    for {set i 0} {$i < 16} {incr i} { lappend ports d$i }
    for {set i 0} {$i < 16} {incr i} { lappend ports q$i }
    return $ports
}

# 1 Gohm gives every pin a DC path without loading the deck's drive.
proc termination_lines {} {
    set lines [list "" "* PIN TERMINATIONS"]
    foreach port [macro_ports] { lappend lines "rt_$port $port vss 1g" }
    return $lines
}

# nodes: macro-level node and its points; cells: dict r,c -> {q-points qb-points}, where an empty side
# leaves that node out of the core.
proc macro_lines {nodes cells load} {
    global rows columns
    set lines {}
    lappend lines ".subckt puf_macro [join [macro_ports]] vdd vss"
    lappend lines {*}[termination_lines]
    lappend lines "" "* SUPPLY LOAD" {*}[load_lines $load]
    lappend lines "" "* MACRO NODES"
    foreach {node points} $nodes {
        lappend lines "v$node $node vss [pwl $points]"
    }
    lappend lines "" "* CORE" "xcore vss standin_core" ".ends" ""
    lappend lines ".subckt standin_core vss"
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lassign [dict get $cells $r,$c] q qb
            if {$q ne ""} { lappend lines "vq_r${r}c$c xr${r}c${c}_q vss [pwl $q]" }
            if {$qb ne ""} { lappend lines "vqb_r${r}c$c xr${r}c${c}_qb vss [pwl $qb]" }
        }
    }
    lappend lines ".ends" ""
    return $lines
}

proc drop_omitted {case cells} {
    foreach node [case_value $case omit] {
        lassign $node r c side
        set waves [dict get $cells $r,$c]
        lset waves [expr {$side eq "q" ? 0 : 1}] ""
        dict set cells $r,$c $waves
    }
    return $cells
}

# POWERUP STAND-IN
# HDR_ON rises at 10 ns and the rail ramps to 1.19 V at 1 us. The controller's first word line would rise
# 1.92 us after HDR_ON, and 0.5 ns later every cell turns to the other state, so a probe taken after it
# reads the inverse.
proc powerup_standin {case} {
    global rows columns
    set lines [core_neighbours [pwl {0 0 10e-9 0 1.0e-6 1.19}]]
    lappend lines {*}[core_header]
    set cells [drop_omitted $case [powerup_waves $case]]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lassign [dict get $cells $r,$c] q qb
            if {$q ne ""} { lappend lines "vq_r${r}c$c xr${r}c${c}_q VSS [pwl $q]" }
            if {$qb ne ""} { lappend lines "vqb_r${r}c$c xr${r}c${c}_qb VSS [pwl $qb]" }
        }
    }
    lappend lines ".ends"
    return $lines
}

# Stand-ins of the blocks around the core in the power-up and temperature decks: the header drives VDDA
# with the given source, VSSA and VDDP sit at 0 and 1.2 V, and the buffers only terminate their pins.
proc core_neighbours {vdda_source} {
    set sleep_ports {SLEEP VDDP}
    for {set i 0} {$i < 16} {incr i} { lappend sleep_ports WL$i }
    lappend sleep_ports WEN SAE PCH_N
    for {set i 0} {$i < 16} {incr i} { lappend sleep_ports Q$i }
    lappend sleep_ports VDD VSS
    set lines [list "* HEADER" ".subckt puf_header VDD VDDA HDR_ON VSS" "rt_vdd VDD VSS 1g" "rt_hdr_on HDR_ON VSS 1g"]
    lappend lines "vvdda VDDA VSS $vdda_source" ".ends" ""
    lappend lines "* FOOTER" ".subckt puf_footer VSSA HOLD_EN VDD VSS" "rt_hold_en HOLD_EN VSS 1g" "rt_vdd VDD VSS 1g" "vvssa VSSA VSS 0" ".ends" ""
    lappend lines "* SLEEP SWITCH" ".subckt puf_sleep [join $sleep_ports]"
    foreach port [lrange $sleep_ports 2 end-2] { lappend lines "rt_[string tolower $port] $port VSS 1g" }
    lappend lines "rt_sleep SLEEP VSS 1g" "rt_vdd VDD VSS 1g" "vvddp VDDP VSS 1.2" ".ends" ""
    foreach cell {sg13g2_buf_1 sg13g2_buf_2} {
        lappend lines ".subckt $cell X A VDD VSS" "rt_a A VSS 1g" "rt_vdd VDD VSS 1g" "rt_x X VSS 1g" ".ends"
    }
    return $lines
}

# The first line of the core stand-in, with a termination on every input; the caller adds the cells.
proc core_header {} {
    set ports {}
    for {set i 0} {$i < 16} {incr i} { lappend ports WL$i }
    lappend ports PCH_N WEN SAE
    foreach prefix {DT DC Q} { for {set i 0} {$i < 16} {incr i} { lappend ports $prefix$i } }
    set lines [list "" "* CORE" ".subckt puf_core [join $ports] VDDA VSSA VDDP VSS"]
    foreach port $ports { lappend lines "rt_[string tolower $port] $port VSS 1g" }
    lappend lines "rt_bl0 bl0 VSS 1g" "rt_blb0 blb0 VSS 1g"
    return $lines
}

proc powerup_waves {case} {
    global probe_levels
    set cells [dict create]
    dict for {key bit} [pattern_bits $case pattern] {
        set waves {}
        foreach level [dict get $probe_levels $bit] late [dict get $probe_levels [expr {1 - $bit}]] {
            lappend waves [list 0 0 10e-9 0 1.0e-6 $level 1.9305e-6 $level 1.9306e-6 $late]
        }
        dict set cells $key $waves
    }
    return $cells
}

# TEMPDRIFT STAND-IN
# A drifting cell compares a divider with half the rail and drives q and qb to opposite rails. The
# divider's upper resistor has tc1 and tc2, chosen so that the cell's state at each of the five
# temperatures is the one the case asks for. State 1
# (q above qb) needs the upper resistor below 1 kohm. Its relative change h is a polynomial in T - 27 C
# with a root between each pair of temperatures where the state turns, scaled to 20% at its largest.
set drift_temperatures {-40 -5 25 60 110}

proc drift_divider {reference flips} {
    global drift_temperatures
    set offsets {}
    set signs {}
    foreach temperature $drift_temperatures {
        lappend offsets [expr {$temperature - 27.0}]
        set state [expr {$temperature in $flips ? 1 - $reference : $reference}]
        lappend signs [expr {$state ? -1 : 1}]
    }
    set roots {}
    for {set i 1} {$i < [llength $signs]} {incr i} {
        if {[lindex $signs $i] != [lindex $signs $i-1]} {
            lappend roots [expr {([lindex $offsets $i] + [lindex $offsets $i-1]) / 2.0}]
        }
    }
    switch [llength $roots] {
        1 { lassign $roots r1; set poly [list [expr {-$r1}] 1.0 0.0] }
        2 { lassign $roots r1 r2; set poly [list [expr {$r1 * $r2}] [expr {-($r1 + $r2)}] 1.0] }
        default { error "flips at $flips need [llength $roots] changes of state" }
    }
    lassign $poly p0 p1 p2
    set values {}
    foreach offset $offsets { lappend values [expr {$p0 + $p1 * $offset + $p2 * $offset * $offset}] }
    set largest [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
    set scale [expr {0.2 / $largest * [lindex $signs 0] * ([lindex $values 0] > 0 ? 1 : -1)}]
    set h0 [expr {$scale * $p0}]
    return [list [expr {1000.0 * (1 + $h0)}] [expr {$scale * $p1 / (1 + $h0)}] [expr {$scale * $p2 / (1 + $h0)}]]
}

proc tempdrift_standin {case} {
    global rows columns probe_levels
    set bits [pattern_bits $case pattern]
    set drifting [dict create]
    foreach entry [case_value $case drift] {
        lassign $entry r c flips
        dict set drifting $r,$c $flips
    }
    set lines [core_neighbours [pwl {0 0 10e-9 0 100e-9 1.2}]]
    lappend lines {*}[core_header]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set bit [dict get $bits $r,$c]
            if {[list $r $c] in [case_value $case unresolved]} {
                lappend lines "vq_r${r}c$c xr${r}c${c}_q VSS 0.62" "vqb_r${r}c$c xr${r}c${c}_qb VSS 0.58"
            } elseif {[dict exists $drifting $r,$c]} {
                lassign [drift_divider $bit [dict get $drifting $r,$c]] upper slope curve
                lappend lines [format "xr%dc%d VDDA VSS xr%dc%d_q xr%dc%d_qb standin_drift upper=%.9g slope=%.9g curve=%.9g" $r $c $r $c $r $c $upper $slope $curve]
            } else {
                lassign [dict get $probe_levels $bit] q qb
                lappend lines "vq_r${r}c$c xr${r}c${c}_q VSS $q" "vqb_r${r}c$c xr${r}c${c}_qb VSS $qb"
            }
        }
    }
    lappend lines ".ends" ""
    lappend lines ".subckt standin_drift top vss q qb upper=1k slope=0 curve=0"
    lappend lines "rupper top divided {upper} tc1={slope} tc2={curve}   ; equals rlower where the state turns"
    lappend lines "rlower divided vss 1k"
    lappend lines "rtop top half 1k   ; half the rail at every temperature"
    lappend lines "rbottom half vss 1k"
    lappend lines "bq q vss v=v(top)*(0.5+0.5*tanh(1000*(v(divided)-v(half))))   ; resolved to the rail, as a cell"
    lappend lines "bqb qb vss v=v(top)-v(q)"
    lappend lines ".ends" ""
    return $lines
}

# DISCHARGE RAMP STAND-IN
# Every cell of the macro stand-in ramps when HDR_ON passes 1 V. Before that it sits at -90 mV (q) and
# -100 mV (qb) if DIS was high at the operating point, as after a discharge, and at 0 V from idle. Its
# state is the pattern's bit, turned over in the runs that the case's tags name: hot (the ramp after the
# discharge at 110 C), cold (the same at -40 C), idle (the ramp from idle at 25 C) and late (a ramp
# after 1.5 us).
# A cell tagged unresolved ends at 0.62 and 0.58 V. The temperature is read off a resistor with tc1.
proc discharge_ramp_standin {case} {
    global rows columns
    set bits [pattern_bits $case pattern]
    set tags [dict create]
    foreach entry [case_value $case flips] {
        lassign $entry r c names
        dict set tags $r,$c $names
    }
    set lines {}
    foreach cell {sg13g2_buf_1 sg13g2_buf_2} {
        lappend lines ".subckt $cell X A VDD VSS" "rt_vdd VDD VSS 1g" "efollow X VSS A VSS 1" ".ends"
    }
    lappend lines "" ".subckt puf_macro [join [macro_ports]] vdd vss"
    lappend lines {*}[termination_lines]
    lappend lines "" "* NODES THE DECK SAVES" "rvdda vdda vss 1k" "rwl0 wl0 vss 1k"
    lappend lines "" "* TEMPERATURE AND START"
    lappend lines "itemperature vss temperature 1m" "rtemperature temperature vss 1k tc1=1e-3   ; 0.933 V at -40 C, 0.998 V at 25 C, 1.083 V at 110 C"
    lappend lines "bcharge vss discharged i=1e-3*(1.2-v(discharged))*(0.5+0.5*tanh(50*(v(dis)-0.6)))"
    lappend lines "cdischarged discharged vss 1p" "rdischarged discharged vss 1e12"
    lappend lines "" "* CORE" "xcore hdr_on temperature discharged vss standin_core" ".ends" ""
    lappend lines ".subckt standin_core hdr_on temperature discharged vss"
    lappend lines "rbl0 bl0 vss 1k" "rblb0 blb0 vss 1k"
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set names {}
            if {[dict exists $tags $r,$c]} { set names [dict get $tags $r,$c] }
            set flags {}
            foreach name {hot cold idle late unresolved} { lappend flags [expr {$name in $names}] }
            lassign $flags hot cold idle late unresolved
            lappend lines "xr${r}c$c hdr_on temperature discharged xr${r}c${c}_q xr${r}c${c}_qb vss standin_cell bit=[dict get $bits $r,$c] hot=$hot cold=$cold idle=$idle late=$late unresolved=$unresolved"
        }
    }
    lappend lines ".ends" ""
    lappend lines ".subckt standin_cell hdr_on temperature discharged q qb vss bit=0 hot=0 cold=0 idle=0 late=0 unresolved=0"
    lappend lines "bturn turn vss v={hot}*(0.5+0.5*tanh(200*(v(temperature)-1.04)))*v(discharged)/1.2 + {cold}*(0.5-0.5*tanh(200*(v(temperature)-0.96)))*v(discharged)/1.2 + {idle}*(1-v(discharged)/1.2) + {late}*(0.5+0.5*tanh(1e8*(time-1.5e-6)))"
    lappend lines "bstate state vss v={bit}+v(turn)-2*{bit}*v(turn)"
    lappend lines "bresolved resolved vss v=0.5+0.5*tanh(50*(v(hdr_on)-1.0))"
    lappend lines "bq q vss v=(1-v(resolved))*(-0.090)*v(discharged)/1.2 + v(resolved)*({unresolved}*0.62 + (1-{unresolved})*1.2*v(state))"
    lappend lines "bqb qb vss v=(1-v(resolved))*(-0.100)*v(discharged)/1.2 + v(resolved)*({unresolved}*0.58 + (1-{unresolved})*1.2*(1-v(state)))"
    lappend lines ".ends" ""
    return $lines
}

# CONTROLLER STAND-IN
# The stand-in plays the controller and the macro together. Every cell ramps to its probe levels with
# the rail, takes the full-rail inverse in the write cycle of its row (or keeps its state where the case
# lists a write-back miss), and in the discharge its high node falls to a residue.
proc access_start {timeline k} {
    global period
    return [expr {[dict get $timeline first] + $k * $period}]
}

proc shift_start {timeline r} {
    return [access_start $timeline [expr {48 + 17 * $r}]]
}

# Residue in volts and fall time in seconds of one node in the discharge. Unless the case says
# otherwise, a high node falls to 5 to 15 mV in 150 to 300 ns and a low node stays at 0 V.
proc residue {case r c side high} {
    foreach entry [case_value $case discharge] {
        lassign $entry row column node millivolts nanoseconds
        if {$row == $r && $column == $c && $node eq $side} {
            return [list [expr {$millivolts * 1e-3}] [expr {$nanoseconds * 1e-9}]]
        }
    }
    if {!$high} { return {0 0} }
    set index [expr {$r * 16 + $c}]
    return [list [expr {(5 + $index % 11) * 1e-3}] [expr {(150 + ($r + $c) % 4 * 50) * 1e-9}]]
}

proc pin_source {pin start changes} {
    global vdd
    set scaled {}
    foreach change $changes { lappend scaled [list [lindex $change 0] [expr {[lindex $change 1] * $vdd}]] }
    return "v$pin $pin 0 [pwl [steps [expr {$start * $vdd}] $scaled]]"
}

proc controller_standin {case bench} {
    global timelines rows columns period probe_levels vdd ramp output_delay reset_discharge_end wake_cycles
    set timeline [dict get $timelines $bench]
    set first_bits [pattern_bits $case pattern]
    set second_bits [flip_cells $first_bits [case_value $case second_flips]]
    set stream_bits [flip_cells $first_bits [case_value $case stream_flips]]
    set misses [case_value $case writeback_misses]
    set header [dict get $timeline header]
    set header2 [dict get $timeline header2]
    set discharge [dict get $timeline discharge]
    set t_dis ""
    if {[llength $discharge]} { set t_dis [expr {[lindex $discharge 0] + $output_delay}] }

    # cells
    set cells [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set t_write [expr {[access_start $timeline [expr {3 * $r + 1}]] + 12e-9}]
        for {set c 0} {$c < $columns} {incr c} {
            set bit [dict get $first_bits $r,$c]
            set stored [expr {[list $r $c] in $misses ? $bit : 1 - $bit}]
            set waves {}
            foreach side {q qb} level1 [dict get $probe_levels $bit] level2 [dict get $probe_levels [dict get $second_bits $r,$c]] {
                set written [expr {($side eq "q") == $stored ? $vdd : 0.0}]
                set points [list 0 0 $header 0 [expr {$header + $ramp}] $level1 $t_write $level1 [expr {$t_write + 100e-12}] $written]
                set level $written
                if {$t_dis ne ""} {
                    lassign [residue $case $r $c $side [expr {$written > 0}]] level fall
                    if {$fall > 0} { lappend points [expr {$t_dis + 1e-9}] $written [expr {$t_dis + 1e-9 + $fall}] $level }
                }
                if {$header2 ne ""} { lappend points $header2 $level [expr {$header2 + $ramp}] $level2 }
                lappend waves $points
            }
            dict set cells $r,$c $waves
        }
    }

    # access clock and word line 0
    set accesses {}
    for {set k 0} {$k < 48} {incr k} { lappend accesses [access_start $timeline $k] }
    for {set r 0} {$r < $rows} {incr r} { lappend accesses [shift_start $timeline $r] }
    set row0 [list [access_start $timeline 0] [access_start $timeline 1] [access_start $timeline 2] [shift_start $timeline 0]]
    if {$header2 ne ""} {
        lappend accesses [dict get $timeline first2]
        lappend row0 [dict get $timeline first2]
    }
    set aclk_changes {}
    foreach start [lsort -real $accesses] {
        lappend aclk_changes [list [expr {$start + $period / 2 + $output_delay}] 0] [list [expr {$start + $period + $output_delay}] 1]
    }
    set wl_changes {}
    foreach start $row0 {
        lappend wl_changes [list [expr {$start + $period / 2 + 0.5e-9}] 1] [list [expr {$start + $period - 0.5e-9}] 0]
    }

    # rail
    set vdda [list 0 0 $header 0 [expr {$header + $ramp}] $vdd]
    if {$t_dis ne ""} { lappend vdda $t_dis $vdd [expr {$t_dis + 200e-9}] 0 }
    if {$header2 ne ""} { lappend vdda $header2 0 [expr {$header2 + $ramp}] $vdd }

    # serial response: SCAN_OUT holds the last bit through each row's read cycle
    set valid_changes {}
    set out_changes {}
    for {set r 0} {$r < $rows} {incr r} {
        set start [expr {[shift_start $timeline $r] + $period + $output_delay}]
        lappend valid_changes [list $start 1] [list [expr {$start + 16 * $period}] 0]
        for {set c 0} {$c < $columns} {incr c} {
            lappend out_changes [list [expr {$start + $c * $period}] [dict get $stream_bits $r,$c]]
        }
    }
    if {[case_value $case scan_valid] eq "never"} { set valid_changes {} }

    # flags, reset, discharge and header
    set done_changes [list [list [expr {[shift_start $timeline 15] + 17 * $period + $output_delay}] 1]]
    set fail_changes {}
    if {[case_value $case fail_pin 0]} {
        lappend fail_changes [list [expr {[access_start $timeline 2] + $period + $output_delay}] 1]
    }
    set pwrup_changes {}
    set level 1
    foreach time [dict get $timeline pwrup] {
        lappend pwrup_changes [list $time $level]
        set level [expr {1 - $level}]
    }
    set reset_changes {{40e-9 1}}
    set reset [dict get $timeline reset]
    if {[llength $reset]} { lappend reset_changes [list [lindex $reset 0] 0] [list [lindex $reset 1] 1] }
    set dis_changes [list [list [expr {$reset_discharge_end + $output_delay}] 0]]
    set header_changes [list [list [expr {$header + $output_delay}] 1]]
    set t_done [lindex $done_changes 0 0]
    set sleep_changes [list [list [expr {$reset_discharge_end + $period + $output_delay}] 1] \
        [list [expr {[access_start $timeline 0] - ($wake_cycles + 1) * $period + $output_delay}] 0] [list $t_done 1]]
    set hold_en_changes [list [list $t_done 1]]
    set wake [dict get $timeline wake]
    if {$wake ne ""} {
        set t_wake [expr {$wake + $output_delay}]
        lappend sleep_changes [list $t_wake 0]
        lappend hold_en_changes [list $t_wake 0]
        lappend done_changes [list $t_wake 0]
        if {[llength $fail_changes]} { lappend fail_changes [list $t_wake 0] }
    }
    if {$t_dis ne ""} {
        lappend dis_changes [list $t_dis 1] [list [expr {[lindex $discharge 1] + $output_delay}] 0]
        lappend header_changes [list $t_dis 0] [list [expr {$header2 + $output_delay}] 1]
        lappend sleep_changes [list [expr {[dict get $timeline sleep2] + $output_delay}] 1] \
            [list [expr {[dict get $timeline first2] - ($wake_cycles + 1) * $period + $output_delay}] 0]
    }

    set lines {}
    lappend lines "* SUPPLY"
    lappend lines "vsupply vdd 0 {vdd}"
    lappend lines "" "* CONTROLLER AND SOC PINS"
    lappend lines [pin_source rst_n 0 $reset_changes] [pin_source pwrup 0 $pwrup_changes]
    lappend lines [pin_source dis 1 $dis_changes] [pin_source hdr_on 0 $header_changes]
    lappend lines [pin_source aclk 1 $aclk_changes] [pin_source scan_valid 0 $valid_changes]
    lappend lines [pin_source scan_out 0 $out_changes] [pin_source done 0 $done_changes]
    lappend lines [pin_source fail 0 $fail_changes]
    lappend lines [pin_source sleep 0 $sleep_changes] [pin_source hold_en 0 $hold_en_changes]
    lappend lines "" "* MACRO"
    lappend lines "xdut [join [macro_ports]] vdd 0 puf_macro" ""
    set nodes [list vdda $vdda wl0 [steps 0 $wl_changes] wl1 {0 0} sae {0 0}]
    lappend lines {*}[macro_lines $nodes [drop_omitted $case $cells] [case_value $case load]]
    return $lines
}

# DECKS
# The bench deck is copied with its circuit includes (and the harness) replaced by the stand-in.
proc case_deck {name case} {
    global work_folder case_folder controller_benches circuit_includes
    set bench [dict get $case bench]
    set folder [file join $work_folder $name]
    file delete -force $folder
    file mkdir $folder

    set standin [case_value $case standin]
    if {$standin ne ""} {
        file copy [file join $case_folder $standin] [file join $folder standin.sp]
    } else {
        switch $bench {
            powerup { set lines [powerup_standin $case] }
            tempdrift { set lines [tempdrift_standin $case] }
            discharge_ramp { set lines [discharge_ramp_standin $case] }
            default { set lines [controller_standin $case $bench] }
        }
        # A case with stop_at pauses the transient there, as a run that stops early would end.
        set stop [case_value $case stop_at]
        if {$stop ne ""} { lappend lines "" ".control" "stop when time > $stop" ".endc" }
        set file [open [file join $folder standin.sp] w]
        puts $file [join $lines \n]
        close $file
    }

    # The stand-in takes the place of the first circuit include. A case's deck_edits (pairs of from and
    # to) rename what a stand-in cannot have, such as the operating-point vectors of kit devices.
    set replaced {}
    set deck {}
    set edits [case_value $case deck_edits]
    foreach line [split [read_text benches/$bench.sp] \n] {
        set line [string map $edits $line]
        switch -- [string trim $line] {
            ".include ../circuits/puf_macro.sp" { set include macro }
            ".include ../circuits/puf_core.sp" { set include core }
            ".include macro_harness.inc" { lappend replaced harness; continue }
            ".include core_ramp.inc" { lappend deck {*}[split [read_text benches/core_ramp.inc] \n]; continue }
            default { lappend deck $line; continue }
        }
        if {"macro" ni $replaced && "core" ni $replaced} {
            lappend deck ".param vdd=1.2"
            dict for {parameter value} [case_value $case params] { lappend deck ".param $parameter=$value" }
            lappend deck ".include standin.sp"
        }
        lappend replaced $include
    }
    set needed [dict get $circuit_includes default]
    if {[dict exists $circuit_includes $bench]} { set needed [dict get $circuit_includes $bench] }
    if {$bench in $controller_benches} { lappend needed harness }
    foreach include $needed {
        if {$include ni $replaced} { error "benches/$bench.sp has no $include include to replace" }
    }
    set file [open [file join $folder deck.sp] w]
    puts $file [join $deck \n]
    close $file
    set file [open [file join $folder .spiceinit] w]
    puts $file "set num_threads=1"
    close $file
    return $folder
}

# RUNS
proc launch {name folder} {
    global running output run_timeout
    set pipe [open |[list sh -c "cd $folder && exec timeout $run_timeout ngspice -b deck.sp 2>&1"] r]
    fconfigure $pipe -blocking 0
    set output($name) ""
    fileevent $pipe readable [list collect $name $pipe]
    incr running
}

proc collect {name pipe} {
    global running output status finished
    append output($name) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status($name) [catch {close $pipe}]
    incr running -1
    set finished $name
}

# JUDGEMENT
# As in sign-off, any ngspice error voids a run, and so does a failed measure whose name other lines use.
proc void_reasons {deck_path log exit_status} {
    set reasons {}
    if {$exit_status} { lappend reasons "ngspice exited with an error or timed out" }
    set failed {}
    foreach line [split $log \n] {
        set text [string trim $line]
        if {[regexp {^meas\s+\S+\s+(\S+)\s.*failed!$} $text -> name]} {
            if {$name ni $failed} { lappend failed $name }
        } elseif {[regexp {\mError:} $text] && ![regexp {\mError: measure\M} $text]} {
            if {[llength $reasons] < 3} { lappend reasons "ngspice: $text" }
        }
    }
    set deck [split [read_text $deck_path] \n]
    foreach name $failed {
        foreach line $deck {
            set text [string trim $line]
            if {[regexp "^meas\\s+\\S+\\s+${name}\\s" $text]} continue
            if {[regexp "(^|\[^A-Za-z0-9_\])${name}(\$|\[^A-Za-z0-9_\])" $text]} {
                lappend reasons "measure $name failed and is used in '$text'"
                break
            }
        }
    }
    return $reasons
}

proc figures {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict lappend values $name $value
        }
    }
    return $values
}

proc judge {name case folder} {
    global output status
    set log $output($name)
    set file [open [file join $folder ngspice.log] w]
    puts -nonewline $file $log
    close $file
    set reasons [void_reasons [file join $folder deck.sp] $log $status($name)]
    if {[case_value $case run] eq "fails"} {
        if {[llength $reasons]} { return [list PASS "run failed as it must: [lindex $reasons 0]"] }
        set printed {}
        dict for {figure values} [figures $log] { lappend printed "$figure = [lindex $values end]" }
        return [list FAIL "run was accepted and printed [join [lrange $printed end-3 end] {, }]"]
    }
    set values [figures $log]
    set wrong {}
    dict for {figure expectation} [dict get $case expect] {
        lassign $expectation expected tolerance
        if {![dict exists $values $figure]} {
            lappend wrong "$figure not printed"
            continue
        }
        set value [lindex [dict get $values $figure] end]
        if {abs($value - $expected) > $tolerance} {
            lappend wrong "$figure = $value, expected $expected within $tolerance"
        }
    }
    if {[llength $reasons]} {
        set reason "run voided: [join [lrange $reasons 0 1] {; }]"
        if {[llength $wrong]} { append reason "; besides, [join $wrong {; }]" }
        return [list FAIL $reason]
    }
    if {[llength $wrong]} { return [list FAIL [join $wrong {; }]] }
    set count [dict size [dict get $case expect]]
    return [list PASS "$count [expr {$count == 1 ? {figure} : {figures}}] as expected"]
}

# MAIN
# Case names on the command line run only those cases.
set names {}
foreach path [lsort [glob -directory $case_folder *.case]] {
    set name [file rootname [file tail $path]]
    if {[llength $argv] && $name ni $argv} continue
    lappend names $name
    set cases($name) [read_case $path]
}
file mkdir $work_folder

set running 0
set waiting $names
set results [dict create]
set folders [dict create]
while {[llength $waiting] || $running} {
    while {[llength $waiting] && $running < $simulations_at_once} {
        set waiting [lassign $waiting name]
        if {[catch {case_deck $name $cases($name)} folder]} {
            dict set results $name [list FAIL "stand-in or deck not made: $folder"]
            continue
        }
        dict set folders $name $folder
        launch $name $folder
    }
    if {$running} {
        vwait finished
        dict set results $finished [judge $finished $cases($finished) [dict get $folders $finished]]
    }
}

set passed 0
set failed 0
foreach name $names {
    lassign [dict get $results $name] verdict reason
    puts "$verdict $name: $reason"
    if {$verdict eq "PASS"} { incr passed } else { incr failed }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
