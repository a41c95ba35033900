source [file join [file dirname [info script]] netlist.tcl]

# MAIN
if {[llength $argv] ni {4 5}} {
  fail "usage: tclsh flow/verilog_to_spice.tcl NETLIST.v KIT.spice KIT.lef OUT.sp ?PORTS?"
}
lassign $argv netlist_file kit_file lef_file out_file port_order

set cells [kit_cells $kit_file]
set outputs [kit_outputs $lef_file]
lassign [parse_netlist $netlist_file] module ports instances

# PORT ORDER
# A list such as "CLK Q[15:0]" fixes the order for a deck that instantiates the subcircuit, and must
# name every port bit of the netlist exactly once.
if {[llength $argv] == 5} {
  set ordered {}
  foreach item $port_order {
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[(\d+):(\d+)\]$} $item -> name high low]} {
      set step [expr {$high >= $low ? -1 : 1}]
      for {set bit $high} {1} {incr bit $step} {
        lappend ordered "$name\[$bit\]"
        if {$bit == $low} break
      }
    } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*(\[\d+\])?$} $item]} {
      lappend ordered $item
    } else {
      fail "port order: cannot read '$item'"
    }
  }
  if {[llength [lsort -unique $ordered]] != [llength $ordered]} {
    fail "port order names a port twice"
  }
  if {[lsort $ordered] ne [lsort $ports]} {
    fail "port order does not match the ports of $netlist_file"
  }
  set ports $ordered
}

set lines {}
lappend lines "* $module from [file tail $netlist_file], written by flow/verilog_to_spice.tcl"
set header ".subckt $module"
foreach port $ports {
  append header " [spice_name $port net]"
}
lappend lines "$header VDD VSS"

foreach instance $instances {
  lassign $instance cell name pins
  if {![dict exists $cells $cell]} {
    fail "$netlist_file: cell $cell of $name is not in $kit_file"
  }
  set order [dict get $cells $cell]
  dict for {pin net} $pins {
    if {$pin ni $order || $pin in {VDD VSS}} {
      fail "$netlist_file: $cell has no signal pin $pin (instance $name)"
    }
  }
  set nodes {}
  foreach pin $order {
    if {$pin in {VDD VSS}} {
      lappend nodes $pin
      continue
    }
    if {![dict exists $pins $pin]} {
      if {![dict exists $outputs $cell] || $pin ni [dict get $outputs $cell]} {
        fail "$netlist_file: input $pin of $name ($cell) is not connected"
      }
      lappend nodes [spice_name "${name}_${pin}_open" net]
      continue
    }
    lappend nodes [spice_name [dict get $pins $pin] net]
  }
  lappend lines "X[spice_name $name instance] [join $nodes] $cell"
}
lappend lines ".ends $module"

# The output is written only once every line is known, so a failure leaves no partial file.
set channel [open $out_file w]
puts $channel [join $lines "\n"]
close $channel
puts "verilog_to_spice: $module, [llength $instances] instances, [llength $ports] ports, written to $out_file"
