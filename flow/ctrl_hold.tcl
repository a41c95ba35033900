proc fail {message} {
  puts stderr "ctrl_hold: $message"
  exit 1
}

# INPUTS
set netlist build/flow/run/results/ihp-sg13g2/puf_ctrl/base/6_final.v
set work build/flow/hold
if {![file readable $netlist]} {
  fail "$netlist is missing; run tclsh flow/run.tcl first"
}
foreach file {benches/ctrl_hold.sp flow/ctrl_hold_tb.sv flow/verilog_to_spice.tcl flow/hold_state.tcl} {
  if {![file readable $file]} {
    fail "$file is missing; run this script from the project's root"
  }
}
if {![info exists env(PDK_ROOT)]} {
  fail "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set cells [file join $kit libs.ref sg13g2_stdcell]
foreach tool {iverilog vvp ngspice} {
  if {[auto_execok $tool] eq ""} {
    fail "$tool is not on the PATH"
  }
}

file delete -force $work
file mkdir $work

# The deck instantiates the controller with its pins in the RTL's order.
set ports "CLK RST_N PWRUP TM SCAN_IN Q\[15:0\] SCAN_OUT SCAN_VALID DONE FAIL HDR_ON DIS WL_PARK SLEEP\
  HOLD_EN ACLK RD WR ROW\[3:0\] D\[15:0\]"

# NETLIST
if {[catch {exec tclsh flow/verilog_to_spice.tcl $netlist $cells/spice/sg13g2_stdcell.spice \
    $cells/lef/sg13g2_stdcell.lef $work/puf_ctrl.sp $ports} message]} {
  fail $message
}

# HOLD STATE FROM THE GATE-LEVEL SIMULATION
# Icarus warns that the kit's timing paths with ifnone are unsupported; they carry no logic.
if {[catch {exec iverilog -g2012 -o $work/hold_tb.vvp -s ctrl_hold_tb flow/ctrl_hold_tb.sv $netlist \
    $cells/verilog/sg13g2_stdcell.v $cells/verilog/sg13g2_udp.v >& $work/iverilog.log}]} {
  fail "the gate-level testbench does not compile; read $work/iverilog.log"
}
if {[catch {exec vvp -n $work/hold_tb.vvp +dump=$work/hold.vcd > $work/hold_tb.log 2>@1}] ||
    ![regexp {hold reached at (\d+) ps} [read [set channel [open $work/hold_tb.log]]] -> reached]} {
  fail "the gate-level run did not reach the hold; read $work/hold_tb.log"
}
close $channel
if {[catch {exec tclsh flow/hold_state.tcl $netlist $work/hold.vcd 1.32 xctrl $work/state.ic} message]} {
  fail $message
}

# TRANSISTORS
set env(PDK) ihp-sg13g2
set env(SPICE_USERINIT_DIR) [file join $kit libs.tech ngspice]
set log [file normalize $work/ctrl_hold.log]
set status [catch {exec sh -c "cd benches && ngspice -b ctrl_hold.sp" > $log 2>@1}]
set channel [open $log]
set text [read $channel]
close $channel
if {$status || ![regexp -line {^hold_pins_wrong = 0$} $text] ||
    ![regexp -line {^ctrl_hold_ua = (\S+)$} $text -> current] || ![string is double -strict $current]} {
  fail "the transistor run failed or its figures are missing; read $log"
}
puts [format "note: hold entered after %.2f us of the gate-level run, CLK stopped low" [expr {$reached / 1e6}]]
puts [format "ctrl_hold_ua = %.3f" $current]
