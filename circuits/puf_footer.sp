.subckt puf_footer VSSA SLEEP VDD VSS

* SWITCH DRIVE
xgate on SLEEP SLEEP VDD VSS sg13g2_nor2_1  ; tied-input NOR inverts with a stacked pull-up, lower leakage than inv_1

* SWITCH
xswitch VSSA on VSS VSS sg13_lv_nmos w=120u l=0.13u ng=24  ; about 6 ohm at ss_cold, 3 mV at a row's read current

* HOLD CLAMP
* The array's leakage charges VSSA in the hold, and the diode limits how far it rises. Without it VSSA
* passed 0.55 V at ss_cold, leaving less than 0.6 V across the cells.
xclamp VSSA VSSA VSS VSS sg13_lv_nmos w=0.35u l=0.13u

.ends
