#!/usr/bin/env tclsh
# Model bench: simulates its blocks at the corner and seed that signoff gives, runs the real-number
# model with the controller, and prints the figures as "name = number".

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# SETTINGS
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_SEED} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; the bench runs under signoff"
    }
}
set work $env(SIGNOFF_DIR)
set temp $env(SIGNOFF_TEMP)
set seed $env(SIGNOFF_SEED)
if {![file isdirectory $work] || ![string is double -strict $temp] || ![string is integer -strict $seed]} {
    fail "bad SIGNOFF_DIR, SIGNOFF_TEMP or SIGNOFF_SEED"
}

# Agreement runs the 256-cell ramp, which only the typical corner pays for.
set with_ramp [expr {$env(SIGNOFF_CORNER) eq "tt"}]

# The other seed's draws for the agreement check; far from the few seeds that signoff uses.
set other_seed [expr {$seed + 1000}]

proc minutes_since {start} {
    return [format %.2f [expr {([clock milliseconds] - $start) / 60000.0}]]
}

# Runs a deck in DIRECTORY; a non-zero exit or a stopped run fails the bench.
proc run_deck {deck directory log} {
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $deck >& [file join $directory $log]} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "NONE"} {
            fail "$deck failed ($message); see [file join $directory $log]"
        }
    }
    set text [model::read_text [file join $directory $log]]
    foreach pattern {{run stopped} {unresolved at the end} {timestep too small} {VSSA moved}} {
        if {[string first $pattern $text] >= 0} {
            fail "$deck: $pattern; see [file join $directory $log]"
        }
    }
    # A failed measure keeps its old value, and ngspice reports it only as an error line.
    if {[regexp -nocase -line {^.*\merror\M.*$} $text line]} {
        fail "$deck: $line; see [file join $directory $log]"
    }
    puts stderr "model: [file tail $deck] took [minutes_since $start] minutes"
    return $text
}

cd $work

if {[catch {
    # NETLIST
    set netlist [model::read_text $env(SIGNOFF_NETLIST)]
    set sizes [model::bitcell_sizes $netlist]
    set devices [model::cell_devices $netlist]
    model::write_text cell_sizes.inc [model::sizes_include $sizes]

    # DRAWS
    model::write_text draw_seed.inc "* the corner's own seed\n"
    run_deck [file join $root model draws.sp] $work draws.log
    set draws [model::read_show [model::read_text draws.txt] xdut]
    model::write_text draws.dat [model::cell_draws $devices $draws]

    file mkdir other_seed
    file copy -force cell_sizes.inc other_seed
    model::write_text other_seed/draw_seed.inc ".option seed=$other_seed\n"
    cd other_seed
    run_deck [file join $root model draws.sp] [pwd] draws.log
    set other_draws [model::read_show [model::read_text draws.txt] xdut]
    cd $work
    model::write_text draws_other_seed.dat [model::cell_draws $devices $other_draws]
    if {[model::read_text draws.dat] eq [model::read_text draws_other_seed.dat]} {
        fail "the other seed gave the same draws"
    }

    # RAMP
    # The model never reads the ramp's states; the testbench only compares with them.
    if {$with_ramp} {
        set ramp_log [run_deck [file join $root model ramp.sp] $work ramp.log]
        model::write_text states.dat [model::read_states $ramp_log]
        set ramp_figures [model::read_figures $ramp_log]
        set ramp_draws [model::read_show [model::read_text ramp_draws.txt] xdut]
        if {[model::cell_draws $devices $ramp_draws] ne [model::read_text draws.dat]} {
            fail "the ramp drew other values than the draws deck"
        }
    }

    # BARE CELL
    set sensitivity [model::read_results [run_deck [file join $root model sensitivity.sp] $work sensitivity.log]]
    set noise [model::read_results [run_deck [file join $root model noise.sp] $work noise.log]]
    set weaken_sign [model::result $sensitivity weaken_sign corner]
    foreach label {corner t25} {
        set measure_time [model::result $sensitivity measure_time $label]
        if {$measure_time < 10e-9 || $measure_time > 60e-9} {
            fail "the bare cell's measuring time at $label is $measure_time s, outside its ramp and run"
        }
        if {[model::result $sensitivity sensitivity0 $label] * $weaken_sign >= 0} {
            fail "a weaker left pull-up does not lower q at $label"
        }
    }
    model::write_text cell_corner.dat \
        [model::cell_file $sensitivity corner [model::result $noise noise_sigma corner]]
    model::write_text cell_t25.dat [model::cell_file $sensitivity t25 [model::result $noise noise_sigma t25]]

    # HOLD POINT
    set hold [model::read_figures [run_deck [file join $root model hold.sp] $work hold.log]]
    set hold_v [model::figure $hold hold_v]
    set cells_kept [model::figure $hold cells_kept]

    # REAL-NUMBER MODEL
    set start [clock milliseconds]
    exec iverilog -g2012 -o model.vvp -s puf_model_tb [file join $root rtl puf_ctrl.sv] \
        [file join $root model puf_array.sv] [file join $root model puf_model_tb.sv] 2>@1
    set arguments [list +draws=draws.dat +cell=cell_corner.dat +cell_25=cell_t25.dat +hold_v=$hold_v +temp=$temp]
    if {$with_ramp} {
        lappend arguments +states=states.dat +other_draws=draws_other_seed.dat
    }
    catch {exec vvp -n model.vvp {*}$arguments > model.log 2>@1}
    set model_log [model::read_text model.log]
    if {[string first "model done" $model_log] < 0 || [regexp -line {^(FATAL|ERROR|VVP error)} $model_log]} {
        fail "the model testbench stopped; see [file join $work model.log]"
    }
    set figures [model::read_figures $model_log model]
    puts stderr "model: the testbench took [minutes_since $start] minutes"
} message]} {
    fail $message
}

# FIGURES
set names {}
if {$with_ramp} {
    lappend names agreement_pct agreement_wrong_sign_pct agreement_other_seed_pct
}
foreach level {low mid high} {
    lappend names wb_rise_${level}_pct nowb_rise_${level}_pct
}
foreach level {low mid high} {
    lappend names wb_rise_25c_${level}_pct nowb_rise_25c_${level}_pct wb_distance_25c_${level}_pct \
        nowb_distance_25c_${level}_pct nbti_shift_${level}_mv
}
lappend names hw intra_distance_pct intra_distance_25c_pct noise_sigma_mv offset_mean_abs_mv stream_errors \
    held_errors
if {[catch {
    foreach name $names {
        puts "$name = [model::figure $figures $name]"
    }
} message]} {
    fail $message
}
puts "hold_v = $hold_v"
puts "hold_cells_kept = $cells_kept"
if {$with_ramp} {
    puts "ramp_hw = [model::figure $ramp_figures ramp_hw]"
}
puts "note: intra-distance figures are estimates, the expected fraction of flipped bits from the .noise sigma"

# VERDICTS
if {[catch {
    set limit [model::agreement_limit [file join $root signoff humvert.limits.toml]]
    model::problems $figures $with_ramp $limit
} problems]} {
    fail $problems
}
foreach problem $problems {
    puts stderr "model: $problem"
}
exit [expr {[llength $problems] > 0}]
