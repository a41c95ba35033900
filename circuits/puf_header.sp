.subckt puf_header VDD VDDA HDR_ON VSS

* POWER SWITCH
xswitch VDDA gate VDD VDD sg13_lv_pmos w=32u l=0.3u ng=8  ; about 160 ohm at ss_cold (16 mV at 100 uA), l=0.3u cuts the off-state leakage to a sixth

* RAMP CAPACITOR
xramp gate VDDA cap_cmim w=8u l=8u  ; 96 fF, sets the slew of VDDA together with the pull-down current

* GATE PULL-UP
xpullup gate HDR_ON VDD VDD sg13_lv_pmos w=2u l=0.2u

* GATE PULL-DOWN
xpulldown1 gate HDR_ON stack1 VSS sg13_lv_nmos w=0.15u l=10u  ; long stack limits the current to about 0.5 uA
xpulldown2 stack1 HDR_ON stack2 VSS sg13_lv_nmos w=0.15u l=10u
xpulldown3 stack2 HDR_ON stack3 VSS sg13_lv_nmos w=0.15u l=10u
xpulldown4 stack3 HDR_ON stack4 VSS sg13_lv_nmos w=0.15u l=10u
xpulldown5 stack4 HDR_ON VSS VSS sg13_lv_nmos w=0.15u l=10u

* RAIL CLAMP
* The gate node is read by a NAND whose other input is low while the header is on, so the
* slow gate ramp never sees an open path through the logic. The clamp rises only after the
* delayed copy agrees, which leaves time for the gate to pass VDD - |Vtp| first.
xoff header_off HDR_ON HDR_ON VDD VSS sg13g2_nor2_1  ; tied-input NOR inverts with a stacked pull-up, lower leakage than inv_1
xhigh gate_high_n gate gate header_off VDD VSS sg13g2_nand3_1  ; two stacked inputs on the gate raise the trip point
xdelay gate_high_late_n gate_high_n VDD VSS sg13g2_dlygate4sd3_1
xenable clamp gate_high_n gate_high_late_n VDD VSS sg13g2_nor2_1
xclamp VDDA clamp VSS VSS sg13_lv_nmos w=0.5u l=0.13u  ; empties the rail well inside 200 ns, 2 nA off at ff_hot

.ends
