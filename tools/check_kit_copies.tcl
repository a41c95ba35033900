# Every subcircuit that a run's cells.spice defines more than once must be the same text each time,
# because ngspice keeps the first definition and ignores the rest.
# usage: tclsh tools/check_kit_copies.tcl FOLDER...

if {[llength $argv] == 0} {
    puts stderr "check_kit_copies: name at least one sign-off output folder"
    exit 2
}

set files {}
foreach folder $argv {
    if {![file isdirectory $folder]} {
        puts stderr "check_kit_copies: $folder is not a folder"
        exit 2
    }
    lappend files {*}[glob -nocomplain -directory $folder -join spec * * cells.spice]
}
if {[llength $files] == 0} {
    puts stderr "check_kit_copies: no cells.spice under $argv"
    exit 2
}

set repeated 0
set differing 0
foreach path [lsort $files] {
    set handle [open $path]
    set text [read $handle]
    close $handle

    # COLLECT DEFINITIONS
    set definitions [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> found]} {
            set name [string tolower $found]
            set body [list $line]
        } elseif {$name ne ""} {
            lappend body $line
            if {[regexp -nocase {^\.ends} $line]} {
                dict lappend definitions $name [join $body \n]
                set name ""
            }
        }
    }
    if {$name ne ""} {
        puts stderr "check_kit_copies: $path ends inside .subckt $name"
        exit 1
    }

    # COMPARE COPIES
    dict for {cell copies} $definitions {
        if {[llength $copies] < 2} continue
        incr repeated
        if {[llength [lsort -unique $copies]] > 1} {
            incr differing
            puts "DIFFERS $cell in $path"
        }
    }
}

puts "check_kit_copies: [llength $files] netlists, $repeated repeated definitions, $differing that differ"
exit [expr {$differing > 0}]
