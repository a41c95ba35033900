# Procedures of the model bench: the netlist's cells and devices, the draws and the decks' results.
# Every procedure raises an error on input that it cannot read completely.

namespace eval model {
    variable positions {pull_up_left pull_up_right pull_down_left pull_down_right access_left access_right}
    variable bitcell_devices {xpl xpr xnl xnr xal xar}
}

# A finite decimal number, as ngspice and the testbench print them; nan and inf are not.
proc model::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc model::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc model::write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Joins continuation lines and returns the lines of one subcircuit, without its .subckt and .ends.
proc model::subckt_lines {text name} {
    set joined {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set body {}
    set found 0
    foreach line $joined {
        set words [split [string trim $line]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && $first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend body [string trim $line]
        }
    }
    if {!$found || $inside} {
        error "no complete subcircuit $name in the netlist"
    }
    return $body
}

# Value of KEY=VALUE on an instance line, in metres.
proc model::size {line key} {
    if {![regexp -nocase "\\s$key=(\[0-9.eE+-\]+)(u|n)?(\\s|$)" $line -> number unit]} {
        error "no $key= on: $line"
    }
    switch -- [string tolower $unit] {
        u {return [expr {$number * 1e-6}]}
        n {return [expr {$number * 1e-9}]}
        default {return [expr {double($number)}]}
    }
}

# SIZES OF THE BARE CELL
# puf_bitcell must hold the six devices with the connections of the symmetric cell.
proc model::bitcell_sizes {text} {
    set expected {
        xpl {q qb VDDA VDDA sg13_lv_pmos}
        xpr {qb q VDDA VDDA sg13_lv_pmos}
        xnl {q qb VSSA VSS sg13_lv_nmos}
        xnr {qb q VSSA VSS sg13_lv_nmos}
        xal {BL WL q VSS sg13_lv_nmos}
        xar {BLB WL qb VSS sg13_lv_nmos}
    }
    set sizes [dict create]
    foreach line [model::subckt_lines $text puf_bitcell] {
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        set name [string tolower [lindex $words 0]]
        if {![dict exists $expected $name]} {
            error "puf_bitcell holds an unexpected line: $line"
        }
        if {[lrange $words 1 5] ne [dict get $expected $name]} {
            error "puf_bitcell device $name is connected as [lrange $words 1 5]"
        }
        dict set sizes $name [list [model::size $line w] [model::size $line l]]
    }
    foreach name [dict keys $expected] {
        if {![dict exists $sizes $name]} {
            error "puf_bitcell has no device $name"
        }
    }
    return $sizes
}

proc model::sizes_include {sizes} {
    set short {xpl pl xpr pr xnl nl xnr nr xal al xar ar}
    set params {}
    set csparams {}
    foreach {device tag} $short {
        lassign [dict get $sizes $device] width length
        append params " w_$tag=$width l_$tag=$length"
        append csparams " w_$tag=\{w_$tag\} l_$tag=\{l_$tag\}"
    }
    return ".param$params\n.csparam$csparams\n"
}

# DEVICES OF THE EXTRACTED CORE
# A device belongs to cell (row, column) and a position by its connections to the labelled storage
# nodes xr{row}c{col}_q and _qb. A pull-down may come in fingers; every other position is one device.
# Returns a dict: lower-case instance name -> {row column position width length}.
proc model::cell_devices {text} {
    set devices [dict create]
    set count [dict create]
    foreach line [model::subckt_lines $text puf_core] {
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {[string index $name 0] ne "x"} continue
        lassign [lrange $words 1 5] drain gate source bulk model
        set position ""
        if {[regexp {^xr(\d+)c(\d+)_(qb?)$} $gate -> row column side]} {
            if {$model eq "sg13_lv_pmos"} {
                set kind pull_up
            } elseif {$model eq "sg13_lv_nmos"} {
                set kind pull_down
            } else {
                error "device $name on a storage node is a $model"
            }
            set position [expr {$side eq "qb" ? "${kind}_left" : "${kind}_right"}]
            set nodes [list $drain $source]
            set own [expr {$side eq "qb" ? "xr${row}c${column}_q" : "xr${row}c${column}_qb"}]
            if {$own ni $nodes} {
                error "device $name has its gate on $gate but does not drive $own"
            }
        } elseif {[regexp {^WL\d+$} $gate]} {
            foreach node [list $drain $source] {
                if {[regexp {^xr(\d+)c(\d+)_(qb?)$} $node -> row column side]} {
                    set position [expr {$side eq "q" ? "access_left" : "access_right"}]
                }
            }
        }
        if {$position eq ""} continue
        if {$row > 15 || $column > 15} {
            error "device $name names cell $row $column outside the array"
        }
        dict set devices $name [list $row $column $position [model::size $line w] [model::size $line l]]
        dict incr count "$row $column $position"
    }
    variable positions
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            foreach position $positions {
                set key "$row $column $position"
                if {![dict exists $count $key]} {
                    error "cell $row $column has no $position device"
                }
                if {![string match pull_down* $position] && [dict get $count $key] != 1} {
                    error "cell $row $column has [dict get $count $key] $position devices"
                }
            }
        }
    }
    return $devices
}

# DRAWS
# Reads ngspice's `show all : delvto factuo w l` and returns instance -> {delvto factuo w l} for
# the PSP devices under PREFIX (xdut for the core's instance).
proc model::read_show {text prefix} {
    set draws [dict create]
    set lines [split $text \n]
    set total [llength $lines]
    for {set index 0} {$index < $total} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[lindex $words 0] ne "device" || ![string match "n.$prefix.x*" [lindex $words 1]]} continue
        set names [lrange $words 1 end]
        set rows [dict create]
        for {set next [expr {$index + 1}]} {$next < $total} {incr next} {
            set fields [regexp -all -inline {\S+} [lindex $lines $next]]
            if {[llength $fields] == 0 || [lindex $fields 0] eq "device"} break
            dict set rows [lindex $fields 0] [lrange $fields 1 end]
        }
        foreach parameter {delvto factuo w l} {
            if {![dict exists $rows $parameter] || [llength [dict get $rows $parameter]] != [llength $names]} {
                error "show output has no complete $parameter row for [lindex $names 0]"
            }
        }
        for {set k 0} {$k < [llength $names]} {incr k} {
            set instance [lindex [split [lindex $names $k] .] 2]
            set values {}
            foreach parameter {delvto factuo w l} {
                set value [lindex [dict get $rows $parameter] $k]
                if {![model::is_number $value]} {
                    error "show gives $parameter '$value' for $instance"
                }
                lappend values $value
            }
            dict set draws $instance $values
        }
        set index [expr {$next - 1}]
    }
    if {[dict size $draws] == 0} {
        error "show output holds no device under $prefix"
    }
    return $draws
}

# One line a cell: row, column, then for the six positions the delvto, factuo - 1, width change and
# length change. Fingers are combined: delvto, factuo and length weighted by width, width summed.
proc model::cell_draws {devices draws} {
    variable positions
    set sums [dict create]
    dict for {name device} $devices {
        lassign $device row column position width length
        if {![dict exists $draws $name]} {
            error "no draw for device $name"
        }
        lassign [dict get $draws $name] delvto factuo drawn_width drawn_length
        set key "$row $column $position"
        if {![dict exists $sums $key]} {
            dict set sums $key {0.0 0.0 0.0 0.0 0.0}
        }
        lassign [dict get $sums $key] sum_width sum_delvto sum_factuo sum_dw sum_dl
        dict set sums $key [list [expr {$sum_width + $width}] [expr {$sum_delvto + $width * $delvto}] \
            [expr {$sum_factuo + $width * ($factuo - 1.0)}] [expr {$sum_dw + $drawn_width - $width}] \
            [expr {$sum_dl + $width * ($drawn_length - $length)}]]
    }
    set text ""
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            set groups {{} {} {} {}}
            foreach position $positions {
                lassign [dict get $sums "$row $column $position"] width delvto factuo dw dl
                lset groups 0 end+1 [format %.9g [expr {$delvto / $width}]]
                lset groups 1 end+1 [format %.9g [expr {$factuo / $width}]]
                lset groups 2 end+1 [format %.9g $dw]
                lset groups 3 end+1 [format %.9g [expr {$dl / $width}]]
            }
            append text "$row $column [join [concat {*}$groups]]\n"
        }
    }
    return $text
}

# RESULTS OF THE DECKS
# Lines "result NAME LABEL VALUE"; returns a dict of "NAME LABEL" -> VALUE.
proc model::read_results {text} {
    set results [dict create]
    foreach line [split $text \n] {
        if {![string match "result *" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![model::is_number [lindex $words 3]]} {
            error "garbled result line: $line"
        }
        dict set results "[lindex $words 1] [lindex $words 2]" [lindex $words 3]
    }
    return $results
}

proc model::result {results name label} {
    if {![dict exists $results "$name $label"]} {
        error "no result $name at $label"
    }
    return [dict get $results "$name $label"]
}

# Lines "NAME = VALUE" as ngspice's echo and the testbench print them, after an optional PREFIX.
proc model::read_figures {text {prefix ""}} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {$prefix ne ""} {
            if {![string match "$prefix *" $line]} continue
            set line [string range $line [string length $prefix] end]
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![model::is_number $value]} {
                error "garbled figure line: $line"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

# The cell file of one temperature for the testbench.
proc model::cell_file {results label noise_sigma} {
    set text ""
    for {set k 0} {$k < 24} {incr k} {
        append text "sensitivity$k [model::result $results sensitivity$k $label]\n"
    }
    append text "systematic [model::result $results systematic $label]\n"
    append text "noise_sigma $noise_sigma\n"
    append text "weaken_sign [model::result $results weaken_sign corner]\n"
    return $text
}

# Ramp states "state ROW COLUMN BIT", exactly one for each of the 256 cells.
proc model::read_states {text} {
    set states [dict create]
    foreach line [split $text \n] {
        if {![string match "state *" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words - row column value
        if {[llength $words] != 4 || ![string is integer -strict $row] || ![string is integer -strict $column] ||
            $row < 0 || $row > 15 || $column < 0 || $column > 15 || $value ni {0 1} ||
            [dict exists $states "$row $column"]} {
            error "garbled state line: $line"
        }
        dict set states "$row $column" $value
    }
    if {[dict size $states] != 256} {
        error "[dict size $states] cell states, not 256"
    }
    set text ""
    dict for {key value} $states {
        append text "$key $value\n"
    }
    return $text
}

# VERDICT
# The problems that make the bench fail: a controller stream or held inverse that differs from the
# prediction, and a wrong-sign or other-seed model that would pass agreement (at least LIMIT %).
proc model::problems {figures with_ramp limit} {
    set problems {}
    foreach name {stream_errors held_errors} {
        if {[model::figure $figures $name] != 0} {
            lappend problems "$name is [model::figure $figures $name]"
        }
    }
    if {$with_ramp} {
        foreach name {agreement_wrong_sign_pct agreement_other_seed_pct} {
            if {[model::figure $figures $name] >= $limit} {
                lappend problems "$name of [model::figure $figures $name] would pass agreement"
            }
        }
    }
    return $problems
}

# The min of the model_agreement row in the locked limits file.
proc model::agreement_limit {path} {
    set inside 0
    foreach line [split [model::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq {name = "model_agreement"}} {
            set inside 1
        } elseif {$inside && [regexp {^min\s*=\s*([0-9.]+)$} $line -> limit]} {
            return $limit
        } elseif {$inside && [string match {\[\[*} $line]} {
            break
        }
    }
    error "no min of model_agreement in $path"
}
