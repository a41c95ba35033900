.subckt puf_footer VSSA HOLD_EN VDD VSS

* SWITCH DRIVE
xgate on HOLD_EN HOLD_EN VDD VSS sg13g2_nor2_1  ; tied-input NOR inverts with a stacked pull-up, lower leakage than inv_1

* SWITCH
* Thick oxide, because an lv switch of the same resistance leaked hundreds of nA at ff_hot with 0.5 V
* across it, and that alone held VSSA near 0.5 V whatever the clamp did.
xswitch VSSA on VSS VSS sg13_hv_nmos w=1200u l=0.45u ng=120  ; 3.6 ohm at ff_hot, 8 mV at a row's 2.3 mA read current

* HOLD CLAMP
* The array's leakage charges VSSA in the hold and this diode limits how far it rises. Its channel is
* long, so its current moves about threefold from -40 to 110 C while the array's moves by four decades:
* VSSA sits near 0.22 V cold and near 0.64 V at ff_hot, where the cells leak most.
xclamp1 VSSA VSSA clamp_mid VSS sg13_lv_nmos w=0.15u l=10u  ; two in series make 15 um, the kit's longest is 10 um
xclamp2 clamp_mid VSSA VSS VSS sg13_lv_nmos w=0.15u l=5u

.ends
