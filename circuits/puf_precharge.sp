.subckt puf_precharge BL BLB PCH_N VDD
xpbl BL PCH_N VDD VDD sg13_lv_pmos w=1u l=0.13u        ; 35 fF from 0 V to within 50 mV in 3 ns at ss_cold
xpblb BLB PCH_N VDD VDD sg13_lv_pmos w=1u l=0.13u
xpeq BL PCH_N BLB VDD sg13_lv_pmos w=0.5u l=0.13u      ; equalize, shares the low line's deficit with the high one
.ends
