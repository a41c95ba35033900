#!/usr/bin/env tclsh
# Tests of the model bench's own code: the Tcl procedures and the array model in Icarus.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root model model.tcl]
set cases [file join $root tests cases model]
set build [file join $root build tests model]
file mkdir $build

set passed 0
set failed 0

proc pass {name} {
    global passed
    incr passed
    puts "PASS $name"
}

proc miss {name why} {
    global failed
    incr failed
    puts "FAIL $name: $why"
}

proc expect_value {name script expected {tolerance 0}} {
    if {[catch {uplevel 1 $script} value]} {
        miss $name "error: $value"
    } elseif {[string is double -strict $expected] && [string is double -strict $value]} {
        if {abs($value - $expected) <= $tolerance} {pass $name} else {miss $name "$value, expected $expected"}
    } elseif {$value eq $expected} {
        pass $name
    } else {
        miss $name "'$value', expected '$expected'"
    }
}

proc expect_error {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        miss $name "no error"
    } elseif {![string match $pattern $message]} {
        miss $name "error '$message' does not match '$pattern'"
    } else {
        pass $name
    }
}

# SYNTHETIC CORE
# A core netlist of 256 cells in the extracted form, the pull-downs in two fingers, with EDIT
# applied to the device lines of cell 2 7.
proc core_netlist {{edit {}}} {
    set text ".subckt puf_core WL0 VDDA VSSA VSS\n"
    set index 0
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            set q xr${row}c${column}_q
            set qb xr${row}c${column}_qb
            set lines [list \
                "X[incr index] VDDA $q $qb VDDA sg13_lv_pmos w=0.15u l=0.13u" \
                "X[incr index] $q $qb VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u" \
                "X[incr index] VSSA $qb $q VSS sg13_lv_nmos w=1.17u l=0.13u" \
                "X[incr index] $q $qb VSSA VSS sg13_lv_nmos w=0.33u l=0.13u" \
                "X[incr index] VSSA $q $qb VSS sg13_lv_nmos w=1.17u l=0.13u" \
                "X[incr index] $qb $q VSSA VSS sg13_lv_nmos w=0.33u l=0.13u" \
                "X[incr index] bl$column WL$row $q VSS sg13_lv_nmos w=0.3u l=0.13u" \
                "X[incr index] $qb WL$row blb$column VSS sg13_lv_nmos w=0.3u l=0.13u"]
            if {$row == 2 && $column == 7 && $edit ne ""} {
                set lines [{*}$edit $lines]
            }
            append text [join $lines \n] \n
        }
    }
    append text "X[incr index] VSS VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n"
    append text "Cw1 VDDA xr0c0_q 1e-16\n.ends puf_core\n"
    return $text
}

proc drop_access_left {lines} {return [lreplace $lines 6 6]}
proc right_pull_up_on_wrong_node {lines} {
    lset lines 0 [string map {" VDDA sg13_lv_pmos" " VSSA sg13_lv_pmos"} [lindex $lines 0]]
    lset lines 0 [regsub {^(X\d+) VDDA (\S+) (\S+) } [lindex $lines 0] {\1 VDDA \2 VSSA }]
    return $lines
}

# Draws of every device: nominal sizes, with a known draw on cell 2 7.
proc core_draws {devices} {
    set draws [dict create]
    dict for {name device} $devices {
        lassign $device row column position width length
        dict set draws $name [list 0 1 $width $length]
    }
    dict for {name device} $devices {
        lassign $device row column position width length
        if {$row != 2 || $column != 7} continue
        switch -- $position {
            pull_up_left {dict set draws $name [list -0.010 1.02 [expr {$width + 4e-9}] [expr {$length - 1e-9}]]}
            pull_down_left {
                if {$width > 1e-6} {
                    dict set draws $name [list 0.010 0.99 [expr {$width + 2e-9}] [expr {$length + 3e-9}]]
                } else {
                    dict set draws $name [list -0.020 1.01 [expr {$width - 1e-9}] $length]
                }
            }
        }
    }
    return $draws
}

# DEVICES OF THE CORE
set devices [model::cell_devices [core_netlist]]
expect_value "devices of 256 cells" {llength [dict keys $devices]} 2048
expect_value "a pull-up with its gate on q" {lindex [dict get $devices x1] 2} pull_up_right
expect_value "a pull-up with its gate on qb" {lindex [dict get $devices x2] 2} pull_up_left
expect_value "a left access device" {lrange [dict get $devices x2047] 0 2} {15 15 access_left}
expect_error "a cell without its left access device" {model::cell_devices [core_netlist drop_access_left]} \
    "cell 2 7 has no access_left device"
expect_error "a pull-up that drives no storage node" \
    {model::cell_devices [core_netlist right_pull_up_on_wrong_node]} "*does not drive*"
expect_error "a netlist without puf_core" {model::cell_devices ".subckt other A\n.ends\n"} "no complete subcircuit puf_core*"

# DRAWS OF A CELL
# Fingers of 1.17 and 0.33 um with 10 and -20 mV give (1.17 * 10 - 0.33 * 20) / 1.5 = 3.4 mV.
set table [split [model::cell_draws $devices [core_draws $devices]] \n]
set line [lindex $table [expr {2 * 16 + 7}]]
expect_value "row and column of the line" {lrange $line 0 1} {2 7}
expect_value "left pull-up delvto" {lindex $line 2} -0.010 1e-12
expect_value "left pull-down delvto of two fingers" {lindex $line 4} 0.0034 1e-12
expect_value "left pull-up factuo" {lindex $line 8} 0.02 1e-12
expect_value "left pull-down factuo of two fingers" {lindex $line 10} [expr {(1.17 * -0.01 + 0.33 * 0.01) / 1.5}] 1e-12
expect_value "left pull-up width change" {lindex $line 14} 4e-9 1e-18
expect_value "left pull-down width change, summed" {lindex $line 16} 1e-9 1e-18
expect_value "left pull-down length change, weighted" {lindex $line 22} [expr {1.17 * 3e-9 / 1.5}] 1e-18
expect_value "an untouched cell" {lrange [lindex $table 0] 2 end} [lrepeat 24 0]
set partial [core_draws $devices]
dict unset partial x1
expect_error "a device without a draw" {model::cell_draws $devices $partial} "no draw for device x1"

# SHOW OUTPUT
set show [model::read_text [file join $cases show.txt]]
set draws [model::read_show $show xdut]
expect_value "devices read from show" {dict size $draws} 3
expect_value "draws of x12" {dict get $draws x12} {-0.0251407 0.970372 2.97081e-07 1.3075e-07}
expect_error "a value show could not give" {model::read_show [model::read_text [file join $cases show_garbled.txt]] xdut} \
    "show gives factuo '?????????' for x11"
expect_error "show without devices under the core" {model::read_show $show xother} "*holds no device*"
expect_error "a missing show file" {model::read_text [file join $cases no_such_file.txt]} "cannot read*"

# BARE CELL
set bitcell [model::read_text [file join $root circuits puf_bitcell.sp]]
expect_value "left pull-up width of puf_bitcell" {lindex [dict get [model::bitcell_sizes $bitcell] xpl] 0} 1.5e-7 1e-15
expect_value "left pull-down length of puf_bitcell" {lindex [dict get [model::bitcell_sizes $bitcell] xnl] 1} 1.3e-7 1e-15
expect_error "a bare cell with a swapped pull-up" \
    {model::bitcell_sizes [string map {"xpl q qb VDDA" "xpl qb q VDDA"} $bitcell]} "*xpl is connected as*"

# RESULTS, FIGURES AND STATES
expect_value "a result line" {model::result [model::read_results "x\nresult noise_sigma t25 0.0058\n"] noise_sigma t25} 0.0058
expect_error "a garbled result line" {model::read_results "result noise_sigma t25 nan(0)\n"} "garbled result line*"
expect_error "a missing result" {model::result [model::read_results ""] sensitivity3 corner} "no result sensitivity3 at corner"
expect_value "a figure line" {model::figure [model::read_figures "model hw = 0.5\n" model] hw} 0.5
expect_error "a garbled figure line" {model::read_figures "hold_v = 0.9V\n"} "garbled figure line*"
set states ""
for {set k 0} {$k < 256} {incr k} {
    append states "state [expr {$k / 16}] [expr {$k % 16}] [expr {$k % 3 == 0}]\n"
}
expect_value "256 states" {llength [split [string trim [model::read_states $states]] \n]} 256
expect_error "255 states" {model::read_states [join [lrange [split $states \n] 1 end] \n]} "255 cell states, not 256"
expect_error "a state twice" {model::read_states "$states\nstate 0 0 1\n"} "garbled state line*"
expect_error "a state of 2" {model::read_states [string map {"state 15 15 1" "state 15 15 2"} $states]} "garbled state line*"

# VERDICT
# The worse of the two wrong models decides, in either order.
set good {stream_errors 0 held_errors 0 agreement_wrong_sign_pct 40 agreement_other_seed_pct 52}
expect_value "two wrong models that fail agreement" {model::problems $good 1 95} {}
expect_value "wrong sign passes, other seed fails" \
    {llength [model::problems [dict replace $good agreement_wrong_sign_pct 96] 1 95]} 1
expect_value "other seed passes, wrong sign fails" \
    {llength [model::problems [dict replace $good agreement_other_seed_pct 96] 1 95]} 1
expect_value "a stream error" {llength [model::problems [dict replace $good stream_errors 3] 0 95]} 1
expect_error "a missing figure" {model::problems [dict remove $good held_errors] 1 95} "no figure held_errors"
expect_value "agreement limit of the locked file" \
    {model::agreement_limit [file join $root signoff humvert.limits.toml]} 95
expect_error "a limits file without the row" {model::agreement_limit [file join $cases known_cell.dat]} "no min of model_agreement*"

# ARRAY MODEL IN ICARUS
set vvp [file join $build puf_array_test.vvp]
exec iverilog -g2012 -o $vvp -s puf_array_test [file join $root model puf_array.sv] \
    [file join $root tests model puf_array_test.sv] 2>@1
proc run_model {draws cell} {
    global vvp cases
    set status [catch {exec vvp -n $vvp +draws=[file join $cases $draws] +cell=[file join $cases $cell]} output]
    return [list $status $output]
}
lassign [run_model known_draws.dat known_cell.dat] status output
foreach line [split $output \n] {
    if {[regexp {^(PASS|FAIL) (.*)$} $line -> verdict name]} {
        if {$verdict eq "PASS"} {pass "array model: $name"} else {miss "array model: $name" $line}
    }
}
if {$status != 0 || ![regexp {(\d+) passed, 0 failed} $output]} {
    miss "array model run" "exit $status"
}
foreach {name draws cell pattern} {
    "a garbled draws file" garbled_draws.dat known_cell.dat "*bad line*"
    "a draws file of 255 cells" short_draws.dat known_cell.dat "*holds 255 cells, not 256*"
    "a missing draws file" no_such_file.dat known_cell.dat "*cannot open draws file*"
    "a garbled cell file" known_draws.dat garbled_cell.dat "*unknown name sensitivityfive*"
    "a cell file without noise" known_draws.dat no_noise_cell.dat "*holds 26 values, not 27*"
    "a sensitivity given twice" known_draws.dat twice_cell.dat "*sensitivity3 given twice*"
    "a draws line with a value too many" extra_field_draws.dat known_cell.dat "*bad line*"
} {
    lassign [run_model $draws $cell] status output
    if {$status == 0} {
        miss $name "the model ran on"
    } elseif {![string match $pattern $output]} {
        miss $name "stopped with: $output"
    } else {
        pass $name
    }
}

# RECORDED RUN
# A recorded tt run of the bench: the model must agree with its ramp, and the wrong-sign and
# other-seed models must not.
set recorded [file join $cases recorded_tt2]
set tb [file join $build puf_model_tb.vvp]
exec iverilog -g2012 -o $tb -s puf_model_tb [file join $root rtl puf_ctrl.sv] \
    [file join $root model puf_array.sv] [file join $root model puf_model_tb.sv] 2>@1
set arguments [list +draws=[file join $recorded draws.dat] +other_draws=[file join $recorded draws_other_seed.dat] \
    +cell=[file join $recorded cell_corner.dat] +cell_25=[file join $recorded cell_t25.dat] \
    +states=[file join $recorded states.dat] +hold_v=0.985777 +temp=27]
if {[catch {exec vvp -n $tb {*}$arguments} output]} {
    miss "recorded run" "the testbench stopped: $output"
} else {
    set figures [model::read_figures $output model]
    set limit [model::agreement_limit [file join $root signoff humvert.limits.toml]]
    expect_value "recorded run: agreement passes" {expr {[model::figure $figures agreement_pct] >= $limit}} 1
    expect_value "recorded run: a wrong-sign model fails agreement" \
        {expr {[model::figure $figures agreement_wrong_sign_pct] < $limit}} 1
    expect_value "recorded run: another seed's draws fail agreement" \
        {expr {[model::figure $figures agreement_other_seed_pct] < $limit}} 1
    expect_value "recorded run: the bench's verdict" {model::problems $figures 1 $limit} {}
    expect_value "recorded run: write-back lowers intra-distance" {expr {[model::figure $figures wb_rise_mid_pct] < 0}} 1
    expect_value "recorded run: no write-back raises it" {expr {[model::figure $figures nowb_rise_mid_pct] > 0}} 1
}

puts "test-model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
