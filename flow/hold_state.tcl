source [file join [file dirname [info script]] netlist.tcl]

# STORAGE NODES
# The initial conditions put each register and latch where the gate-level dump left it.
# The node that equals Q and its complement in each kit cell that holds state with CLK low: the
# slave latch of the flip-flop and the latch itself while its gate is closed.
set storage {
  sg13g2_dfrbpq_1 {net5 net2}
  sg13g2_dlhq_1   {qint qint_b}
}

# VALUE CHANGE DUMP
# Returns the value of each net bit in the dump's first value block, by net name.
proc dump_values {file} {
  set text [read_text $file]
  set names [dict create]
  foreach {-> width id name range} [regexp -all -inline \
      {\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)\s*(\[\d+:\d+\])?\s*\$end} $text] {
    dict lappend names $id [list [string trimleft $name "\\"] $width $range]
  }
  if {[dict size $names] == 0} {
    fail "$file declares no net"
  }
  if {![regexp {\$dumpvars(.*?)\$end} $text -> block]} {
    fail "$file has no value block"
  }
  set values [dict create]
  foreach line [split $block "\n"] {
    set line [string trim $line]
    if {$line eq ""} continue
    if {[regexp {^([01xzXZ])(\S+)$} $line -> bits id]} {
    } elseif {![regexp {^[bB]([01xzXZ]+)\s+(\S+)$} $line -> bits id]} {
      fail "$file: cannot read '$line'"
    }
    if {![dict exists $names $id]} {
      fail "$file: value for undeclared net $id"
    }
    foreach declaration [dict get $names $id] {
      lassign $declaration name width range
      if {$range eq ""} {
        dict set values $name [string index $bits end]
        continue
      }
      regexp {\[(\d+):(\d+)\]} $range -> high low
      # Shorter vectors are padded on the left with 0, or with x or z if that leads.
      set pad [expr {[string index $bits 0] in {x z X Z} ? [string index $bits 0] : 0}]
      set bits [string repeat $pad [expr {$width - [string length $bits]}]]$bits
      set step [expr {$high >= $low ? -1 : 1}]
      set position 0
      for {set bit $high} {1} {incr bit $step} {
        dict set values "$name\[$bit\]" [string index $bits $position]
        incr position
        if {$bit == $low} break
      }
    }
  }
  return $values
}

# MAIN
if {[llength $argv] != 5} {
  fail "usage: tclsh flow/hold_state.tcl NETLIST.v DUMP.vcd VDD INSTANCE OUT.ic"
}
lassign $argv netlist_file dump_file vdd prefix out_file
if {![string is double -strict $vdd] || $vdd <= 0} {
  fail "VDD must be a positive number, not $vdd"
}

lassign [parse_netlist $netlist_file] module ports instances
set values [dump_values $dump_file]

set lines {}
lappend lines "* Register and latch states of $module from [file tail $dump_file], written by flow/hold_state.tcl"
set count 0
foreach instance $instances {
  lassign $instance cell name pins
  if {![dict exists $storage $cell]} {
    if {[regexp {^sg13g2_(s?df|dl[hl]|s?lgcp|sighold)} $cell]} {
      fail "$netlist_file: no storage nodes are known for $cell ($name)"
    }
    continue
  }
  if {![dict exists $pins Q]} {
    fail "$netlist_file: $name ($cell) has no Q connection"
  }
  set net [dict get $pins Q]
  if {![dict exists $values $net]} {
    fail "$dump_file has no value for $net, Q of $name"
  }
  set value [dict get $values $net]
  if {$value ni {0 1}} {
    fail "$dump_file: $net, Q of $name, is $value"
  }
  lassign [dict get $storage $cell] true_node false_node
  set level [expr {$value ? $vdd : 0}]
  set other [expr {$value ? 0 : $vdd}]
  set path "$prefix.x[spice_name $name instance]"
  lappend lines ".ic v($path.$true_node)=$level v($path.$false_node)=$other"
  incr count
}
if {$count == 0} {
  fail "$netlist_file has no register"
}

set channel [open $out_file w]
puts $channel [join $lines "\n"]
close $channel
puts "hold_state: $count registers and latches of $module written to $out_file"
