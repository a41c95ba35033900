* Rows 0 and 1 hold 0x5555 and 0xAAAA, and a 1 reads as a high sense output. The deck reads row 0 with
* ACLK low from 10 to 20 ns and row 1 from 30 to 40 ns, and the word line crosses half the rail 0.25 ns
* after ACLK does. Each sense output crosses half the rail its access time later (aN in the row 0 read,
* bN in the row 1 read); the case sets aN and bN.
.param t_read0=10.25e-9 t_read1=30.25e-9

* CORE
.subckt puf_core WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N WEN SAE
+ DT0 DT1 DT2 DT3 DT4 DT5 DT6 DT7 DT8 DT9 DT10 DT11 DT12 DT13 DT14 DT15 DC0 DC1 DC2 DC3 DC4 DC5 DC6
+ DC7 DC8 DC9 DC10 DC11 DC12 DC13 DC14 DC15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDDA VSSA VDD VSS

* Inputs only need a DC path.
rt_wl0 WL0 VSS 1g
rt_wl1 WL1 VSS 1g
rt_wl2 WL2 VSS 1g
rt_wl3 WL3 VSS 1g
rt_wl4 WL4 VSS 1g
rt_wl5 WL5 VSS 1g
rt_wl6 WL6 VSS 1g
rt_wl7 WL7 VSS 1g
rt_wl8 WL8 VSS 1g
rt_wl9 WL9 VSS 1g
rt_wl10 WL10 VSS 1g
rt_wl11 WL11 VSS 1g
rt_wl12 WL12 VSS 1g
rt_wl13 WL13 VSS 1g
rt_wl14 WL14 VSS 1g
rt_wl15 WL15 VSS 1g
rt_pch_n PCH_N VSS 1g
rt_wen WEN VSS 1g
rt_sae SAE VSS 1g
rt_dt0 DT0 VSS 1g
rt_dt1 DT1 VSS 1g
rt_dt2 DT2 VSS 1g
rt_dt3 DT3 VSS 1g
rt_dt4 DT4 VSS 1g
rt_dt5 DT5 VSS 1g
rt_dt6 DT6 VSS 1g
rt_dt7 DT7 VSS 1g
rt_dt8 DT8 VSS 1g
rt_dt9 DT9 VSS 1g
rt_dt10 DT10 VSS 1g
rt_dt11 DT11 VSS 1g
rt_dt12 DT12 VSS 1g
rt_dt13 DT13 VSS 1g
rt_dt14 DT14 VSS 1g
rt_dt15 DT15 VSS 1g
rt_dc0 DC0 VSS 1g
rt_dc1 DC1 VSS 1g
rt_dc2 DC2 VSS 1g
rt_dc3 DC3 VSS 1g
rt_dc4 DC4 VSS 1g
rt_dc5 DC5 VSS 1g
rt_dc6 DC6 VSS 1g
rt_dc7 DC7 VSS 1g
rt_dc8 DC8 VSS 1g
rt_dc9 DC9 VSS 1g
rt_dc10 DC10 VSS 1g
rt_dc11 DC11 VSS 1g
rt_dc12 DC12 VSS 1g
rt_dc13 DC13 VSS 1g
rt_dc14 DC14 VSS 1g
rt_dc15 DC15 VSS 1g
rt_vdda VDDA VSS 1g
rt_vdd VDD VSS 1g

* Every column shows a 120 mV split at each sense enable.
vbl0 bl0 VSS 1.2
vblb0 blb0 VSS 1.08
vbl1 bl1 VSS 1.2
vblb1 blb1 VSS 1.08
vbl2 bl2 VSS 1.2
vblb2 blb2 VSS 1.08
vbl3 bl3 VSS 1.2
vblb3 blb3 VSS 1.08
vbl4 bl4 VSS 1.2
vblb4 blb4 VSS 1.08
vbl5 bl5 VSS 1.2
vblb5 blb5 VSS 1.08
vbl6 bl6 VSS 1.2
vblb6 blb6 VSS 1.08
vbl7 bl7 VSS 1.2
vblb7 blb7 VSS 1.08
vbl8 bl8 VSS 1.2
vblb8 blb8 VSS 1.08
vbl9 bl9 VSS 1.2
vblb9 blb9 VSS 1.08
vbl10 bl10 VSS 1.2
vblb10 blb10 VSS 1.08
vbl11 bl11 VSS 1.2
vblb11 blb11 VSS 1.08
vbl12 bl12 VSS 1.2
vblb12 blb12 VSS 1.08
vbl13 bl13 VSS 1.2
vblb13 blb13 VSS 1.08
vbl14 bl14 VSS 1.2
vblb14 blb14 VSS 1.08
vbl15 bl15 VSS 1.2
vblb15 blb15 VSS 1.08

* ngspice rejects an .ic line that names a missing node, so q of every cell and the latch node qb of
* every column exist here for the deck's .ic lines.
rq_r0c0 xr0c0_q VSS 1g
rqb_r0c0 xr0c0_qb VSS 1g
rq_r0c1 xr0c1_q VSS 1g
rqb_r0c1 xr0c1_qb VSS 1g
rq_r0c2 xr0c2_q VSS 1g
rqb_r0c2 xr0c2_qb VSS 1g
rq_r0c3 xr0c3_q VSS 1g
rqb_r0c3 xr0c3_qb VSS 1g
rq_r0c4 xr0c4_q VSS 1g
rqb_r0c4 xr0c4_qb VSS 1g
rq_r0c5 xr0c5_q VSS 1g
rqb_r0c5 xr0c5_qb VSS 1g
rq_r0c6 xr0c6_q VSS 1g
rqb_r0c6 xr0c6_qb VSS 1g
rq_r0c7 xr0c7_q VSS 1g
rqb_r0c7 xr0c7_qb VSS 1g
rq_r0c8 xr0c8_q VSS 1g
rqb_r0c8 xr0c8_qb VSS 1g
rq_r0c9 xr0c9_q VSS 1g
rqb_r0c9 xr0c9_qb VSS 1g
rq_r0c10 xr0c10_q VSS 1g
rqb_r0c10 xr0c10_qb VSS 1g
rq_r0c11 xr0c11_q VSS 1g
rqb_r0c11 xr0c11_qb VSS 1g
rq_r0c12 xr0c12_q VSS 1g
rqb_r0c12 xr0c12_qb VSS 1g
rq_r0c13 xr0c13_q VSS 1g
rqb_r0c13 xr0c13_qb VSS 1g
rq_r0c14 xr0c14_q VSS 1g
rqb_r0c14 xr0c14_qb VSS 1g
rq_r0c15 xr0c15_q VSS 1g
rqb_r0c15 xr0c15_qb VSS 1g
rq_r1c0 xr1c0_q VSS 1g
rqb_r1c0 xr1c0_qb VSS 1g
rq_r1c1 xr1c1_q VSS 1g
rqb_r1c1 xr1c1_qb VSS 1g
rq_r1c2 xr1c2_q VSS 1g
rqb_r1c2 xr1c2_qb VSS 1g
rq_r1c3 xr1c3_q VSS 1g
rqb_r1c3 xr1c3_qb VSS 1g
rq_r1c4 xr1c4_q VSS 1g
rqb_r1c4 xr1c4_qb VSS 1g
rq_r1c5 xr1c5_q VSS 1g
rqb_r1c5 xr1c5_qb VSS 1g
rq_r1c6 xr1c6_q VSS 1g
rqb_r1c6 xr1c6_qb VSS 1g
rq_r1c7 xr1c7_q VSS 1g
rqb_r1c7 xr1c7_qb VSS 1g
rq_r1c8 xr1c8_q VSS 1g
rqb_r1c8 xr1c8_qb VSS 1g
rq_r1c9 xr1c9_q VSS 1g
rqb_r1c9 xr1c9_qb VSS 1g
rq_r1c10 xr1c10_q VSS 1g
rqb_r1c10 xr1c10_qb VSS 1g
rq_r1c11 xr1c11_q VSS 1g
rqb_r1c11 xr1c11_qb VSS 1g
rq_r1c12 xr1c12_q VSS 1g
rqb_r1c12 xr1c12_qb VSS 1g
rq_r1c13 xr1c13_q VSS 1g
rqb_r1c13 xr1c13_qb VSS 1g
rq_r1c14 xr1c14_q VSS 1g
rqb_r1c14 xr1c14_qb VSS 1g
rq_r1c15 xr1c15_q VSS 1g
rqb_r1c15 xr1c15_qb VSS 1g
rq_r2c0 xr2c0_q VSS 1g
rqb_r2c0 xr2c0_qb VSS 1g
rq_r2c1 xr2c1_q VSS 1g
rqb_r2c1 xr2c1_qb VSS 1g
rq_r2c2 xr2c2_q VSS 1g
rqb_r2c2 xr2c2_qb VSS 1g
rq_r2c3 xr2c3_q VSS 1g
rqb_r2c3 xr2c3_qb VSS 1g
rq_r2c4 xr2c4_q VSS 1g
rqb_r2c4 xr2c4_qb VSS 1g
rq_r2c5 xr2c5_q VSS 1g
rqb_r2c5 xr2c5_qb VSS 1g
rq_r2c6 xr2c6_q VSS 1g
rqb_r2c6 xr2c6_qb VSS 1g
rq_r2c7 xr2c7_q VSS 1g
rqb_r2c7 xr2c7_qb VSS 1g
rq_r2c8 xr2c8_q VSS 1g
rqb_r2c8 xr2c8_qb VSS 1g
rq_r2c9 xr2c9_q VSS 1g
rqb_r2c9 xr2c9_qb VSS 1g
rq_r2c10 xr2c10_q VSS 1g
rqb_r2c10 xr2c10_qb VSS 1g
rq_r2c11 xr2c11_q VSS 1g
rqb_r2c11 xr2c11_qb VSS 1g
rq_r2c12 xr2c12_q VSS 1g
rqb_r2c12 xr2c12_qb VSS 1g
rq_r2c13 xr2c13_q VSS 1g
rqb_r2c13 xr2c13_qb VSS 1g
rq_r2c14 xr2c14_q VSS 1g
rqb_r2c14 xr2c14_qb VSS 1g
rq_r2c15 xr2c15_q VSS 1g
rqb_r2c15 xr2c15_qb VSS 1g
rq_r3c0 xr3c0_q VSS 1g
rqb_r3c0 xr3c0_qb VSS 1g
rq_r3c1 xr3c1_q VSS 1g
rqb_r3c1 xr3c1_qb VSS 1g
rq_r3c2 xr3c2_q VSS 1g
rqb_r3c2 xr3c2_qb VSS 1g
rq_r3c3 xr3c3_q VSS 1g
rqb_r3c3 xr3c3_qb VSS 1g
rq_r3c4 xr3c4_q VSS 1g
rqb_r3c4 xr3c4_qb VSS 1g
rq_r3c5 xr3c5_q VSS 1g
rqb_r3c5 xr3c5_qb VSS 1g
rq_r3c6 xr3c6_q VSS 1g
rqb_r3c6 xr3c6_qb VSS 1g
rq_r3c7 xr3c7_q VSS 1g
rqb_r3c7 xr3c7_qb VSS 1g
rq_r3c8 xr3c8_q VSS 1g
rqb_r3c8 xr3c8_qb VSS 1g
rq_r3c9 xr3c9_q VSS 1g
rqb_r3c9 xr3c9_qb VSS 1g
rq_r3c10 xr3c10_q VSS 1g
rqb_r3c10 xr3c10_qb VSS 1g
rq_r3c11 xr3c11_q VSS 1g
rqb_r3c11 xr3c11_qb VSS 1g
rq_r3c12 xr3c12_q VSS 1g
rqb_r3c12 xr3c12_qb VSS 1g
rq_r3c13 xr3c13_q VSS 1g
rqb_r3c13 xr3c13_qb VSS 1g
rq_r3c14 xr3c14_q VSS 1g
rqb_r3c14 xr3c14_qb VSS 1g
rq_r3c15 xr3c15_q VSS 1g
rqb_r3c15 xr3c15_qb VSS 1g
rq_r4c0 xr4c0_q VSS 1g
rqb_r4c0 xr4c0_qb VSS 1g
rq_r4c1 xr4c1_q VSS 1g
rqb_r4c1 xr4c1_qb VSS 1g
rq_r4c2 xr4c2_q VSS 1g
rqb_r4c2 xr4c2_qb VSS 1g
rq_r4c3 xr4c3_q VSS 1g
rqb_r4c3 xr4c3_qb VSS 1g
rq_r4c4 xr4c4_q VSS 1g
rqb_r4c4 xr4c4_qb VSS 1g
rq_r4c5 xr4c5_q VSS 1g
rqb_r4c5 xr4c5_qb VSS 1g
rq_r4c6 xr4c6_q VSS 1g
rqb_r4c6 xr4c6_qb VSS 1g
rq_r4c7 xr4c7_q VSS 1g
rqb_r4c7 xr4c7_qb VSS 1g
rq_r4c8 xr4c8_q VSS 1g
rqb_r4c8 xr4c8_qb VSS 1g
rq_r4c9 xr4c9_q VSS 1g
rqb_r4c9 xr4c9_qb VSS 1g
rq_r4c10 xr4c10_q VSS 1g
rqb_r4c10 xr4c10_qb VSS 1g
rq_r4c11 xr4c11_q VSS 1g
rqb_r4c11 xr4c11_qb VSS 1g
rq_r4c12 xr4c12_q VSS 1g
rqb_r4c12 xr4c12_qb VSS 1g
rq_r4c13 xr4c13_q VSS 1g
rqb_r4c13 xr4c13_qb VSS 1g
rq_r4c14 xr4c14_q VSS 1g
rqb_r4c14 xr4c14_qb VSS 1g
rq_r4c15 xr4c15_q VSS 1g
rqb_r4c15 xr4c15_qb VSS 1g
rq_r5c0 xr5c0_q VSS 1g
rqb_r5c0 xr5c0_qb VSS 1g
rq_r5c1 xr5c1_q VSS 1g
rqb_r5c1 xr5c1_qb VSS 1g
rq_r5c2 xr5c2_q VSS 1g
rqb_r5c2 xr5c2_qb VSS 1g
rq_r5c3 xr5c3_q VSS 1g
rqb_r5c3 xr5c3_qb VSS 1g
rq_r5c4 xr5c4_q VSS 1g
rqb_r5c4 xr5c4_qb VSS 1g
rq_r5c5 xr5c5_q VSS 1g
rqb_r5c5 xr5c5_qb VSS 1g
rq_r5c6 xr5c6_q VSS 1g
rqb_r5c6 xr5c6_qb VSS 1g
rq_r5c7 xr5c7_q VSS 1g
rqb_r5c7 xr5c7_qb VSS 1g
rq_r5c8 xr5c8_q VSS 1g
rqb_r5c8 xr5c8_qb VSS 1g
rq_r5c9 xr5c9_q VSS 1g
rqb_r5c9 xr5c9_qb VSS 1g
rq_r5c10 xr5c10_q VSS 1g
rqb_r5c10 xr5c10_qb VSS 1g
rq_r5c11 xr5c11_q VSS 1g
rqb_r5c11 xr5c11_qb VSS 1g
rq_r5c12 xr5c12_q VSS 1g
rqb_r5c12 xr5c12_qb VSS 1g
rq_r5c13 xr5c13_q VSS 1g
rqb_r5c13 xr5c13_qb VSS 1g
rq_r5c14 xr5c14_q VSS 1g
rqb_r5c14 xr5c14_qb VSS 1g
rq_r5c15 xr5c15_q VSS 1g
rqb_r5c15 xr5c15_qb VSS 1g
rq_r6c0 xr6c0_q VSS 1g
rqb_r6c0 xr6c0_qb VSS 1g
rq_r6c1 xr6c1_q VSS 1g
rqb_r6c1 xr6c1_qb VSS 1g
rq_r6c2 xr6c2_q VSS 1g
rqb_r6c2 xr6c2_qb VSS 1g
rq_r6c3 xr6c3_q VSS 1g
rqb_r6c3 xr6c3_qb VSS 1g
rq_r6c4 xr6c4_q VSS 1g
rqb_r6c4 xr6c4_qb VSS 1g
rq_r6c5 xr6c5_q VSS 1g
rqb_r6c5 xr6c5_qb VSS 1g
rq_r6c6 xr6c6_q VSS 1g
rqb_r6c6 xr6c6_qb VSS 1g
rq_r6c7 xr6c7_q VSS 1g
rqb_r6c7 xr6c7_qb VSS 1g
rq_r6c8 xr6c8_q VSS 1g
rqb_r6c8 xr6c8_qb VSS 1g
rq_r6c9 xr6c9_q VSS 1g
rqb_r6c9 xr6c9_qb VSS 1g
rq_r6c10 xr6c10_q VSS 1g
rqb_r6c10 xr6c10_qb VSS 1g
rq_r6c11 xr6c11_q VSS 1g
rqb_r6c11 xr6c11_qb VSS 1g
rq_r6c12 xr6c12_q VSS 1g
rqb_r6c12 xr6c12_qb VSS 1g
rq_r6c13 xr6c13_q VSS 1g
rqb_r6c13 xr6c13_qb VSS 1g
rq_r6c14 xr6c14_q VSS 1g
rqb_r6c14 xr6c14_qb VSS 1g
rq_r6c15 xr6c15_q VSS 1g
rqb_r6c15 xr6c15_qb VSS 1g
rq_r7c0 xr7c0_q VSS 1g
rqb_r7c0 xr7c0_qb VSS 1g
rq_r7c1 xr7c1_q VSS 1g
rqb_r7c1 xr7c1_qb VSS 1g
rq_r7c2 xr7c2_q VSS 1g
rqb_r7c2 xr7c2_qb VSS 1g
rq_r7c3 xr7c3_q VSS 1g
rqb_r7c3 xr7c3_qb VSS 1g
rq_r7c4 xr7c4_q VSS 1g
rqb_r7c4 xr7c4_qb VSS 1g
rq_r7c5 xr7c5_q VSS 1g
rqb_r7c5 xr7c5_qb VSS 1g
rq_r7c6 xr7c6_q VSS 1g
rqb_r7c6 xr7c6_qb VSS 1g
rq_r7c7 xr7c7_q VSS 1g
rqb_r7c7 xr7c7_qb VSS 1g
rq_r7c8 xr7c8_q VSS 1g
rqb_r7c8 xr7c8_qb VSS 1g
rq_r7c9 xr7c9_q VSS 1g
rqb_r7c9 xr7c9_qb VSS 1g
rq_r7c10 xr7c10_q VSS 1g
rqb_r7c10 xr7c10_qb VSS 1g
rq_r7c11 xr7c11_q VSS 1g
rqb_r7c11 xr7c11_qb VSS 1g
rq_r7c12 xr7c12_q VSS 1g
rqb_r7c12 xr7c12_qb VSS 1g
rq_r7c13 xr7c13_q VSS 1g
rqb_r7c13 xr7c13_qb VSS 1g
rq_r7c14 xr7c14_q VSS 1g
rqb_r7c14 xr7c14_qb VSS 1g
rq_r7c15 xr7c15_q VSS 1g
rqb_r7c15 xr7c15_qb VSS 1g
rq_r8c0 xr8c0_q VSS 1g
rqb_r8c0 xr8c0_qb VSS 1g
rq_r8c1 xr8c1_q VSS 1g
rqb_r8c1 xr8c1_qb VSS 1g
rq_r8c2 xr8c2_q VSS 1g
rqb_r8c2 xr8c2_qb VSS 1g
rq_r8c3 xr8c3_q VSS 1g
rqb_r8c3 xr8c3_qb VSS 1g
rq_r8c4 xr8c4_q VSS 1g
rqb_r8c4 xr8c4_qb VSS 1g
rq_r8c5 xr8c5_q VSS 1g
rqb_r8c5 xr8c5_qb VSS 1g
rq_r8c6 xr8c6_q VSS 1g
rqb_r8c6 xr8c6_qb VSS 1g
rq_r8c7 xr8c7_q VSS 1g
rqb_r8c7 xr8c7_qb VSS 1g
rq_r8c8 xr8c8_q VSS 1g
rqb_r8c8 xr8c8_qb VSS 1g
rq_r8c9 xr8c9_q VSS 1g
rqb_r8c9 xr8c9_qb VSS 1g
rq_r8c10 xr8c10_q VSS 1g
rqb_r8c10 xr8c10_qb VSS 1g
rq_r8c11 xr8c11_q VSS 1g
rqb_r8c11 xr8c11_qb VSS 1g
rq_r8c12 xr8c12_q VSS 1g
rqb_r8c12 xr8c12_qb VSS 1g
rq_r8c13 xr8c13_q VSS 1g
rqb_r8c13 xr8c13_qb VSS 1g
rq_r8c14 xr8c14_q VSS 1g
rqb_r8c14 xr8c14_qb VSS 1g
rq_r8c15 xr8c15_q VSS 1g
rqb_r8c15 xr8c15_qb VSS 1g
rq_r9c0 xr9c0_q VSS 1g
rqb_r9c0 xr9c0_qb VSS 1g
rq_r9c1 xr9c1_q VSS 1g
rqb_r9c1 xr9c1_qb VSS 1g
rq_r9c2 xr9c2_q VSS 1g
rqb_r9c2 xr9c2_qb VSS 1g
rq_r9c3 xr9c3_q VSS 1g
rqb_r9c3 xr9c3_qb VSS 1g
rq_r9c4 xr9c4_q VSS 1g
rqb_r9c4 xr9c4_qb VSS 1g
rq_r9c5 xr9c5_q VSS 1g
rqb_r9c5 xr9c5_qb VSS 1g
rq_r9c6 xr9c6_q VSS 1g
rqb_r9c6 xr9c6_qb VSS 1g
rq_r9c7 xr9c7_q VSS 1g
rqb_r9c7 xr9c7_qb VSS 1g
rq_r9c8 xr9c8_q VSS 1g
rqb_r9c8 xr9c8_qb VSS 1g
rq_r9c9 xr9c9_q VSS 1g
rqb_r9c9 xr9c9_qb VSS 1g
rq_r9c10 xr9c10_q VSS 1g
rqb_r9c10 xr9c10_qb VSS 1g
rq_r9c11 xr9c11_q VSS 1g
rqb_r9c11 xr9c11_qb VSS 1g
rq_r9c12 xr9c12_q VSS 1g
rqb_r9c12 xr9c12_qb VSS 1g
rq_r9c13 xr9c13_q VSS 1g
rqb_r9c13 xr9c13_qb VSS 1g
rq_r9c14 xr9c14_q VSS 1g
rqb_r9c14 xr9c14_qb VSS 1g
rq_r9c15 xr9c15_q VSS 1g
rqb_r9c15 xr9c15_qb VSS 1g
rq_r10c0 xr10c0_q VSS 1g
rqb_r10c0 xr10c0_qb VSS 1g
rq_r10c1 xr10c1_q VSS 1g
rqb_r10c1 xr10c1_qb VSS 1g
rq_r10c2 xr10c2_q VSS 1g
rqb_r10c2 xr10c2_qb VSS 1g
rq_r10c3 xr10c3_q VSS 1g
rqb_r10c3 xr10c3_qb VSS 1g
rq_r10c4 xr10c4_q VSS 1g
rqb_r10c4 xr10c4_qb VSS 1g
rq_r10c5 xr10c5_q VSS 1g
rqb_r10c5 xr10c5_qb VSS 1g
rq_r10c6 xr10c6_q VSS 1g
rqb_r10c6 xr10c6_qb VSS 1g
rq_r10c7 xr10c7_q VSS 1g
rqb_r10c7 xr10c7_qb VSS 1g
rq_r10c8 xr10c8_q VSS 1g
rqb_r10c8 xr10c8_qb VSS 1g
rq_r10c9 xr10c9_q VSS 1g
rqb_r10c9 xr10c9_qb VSS 1g
rq_r10c10 xr10c10_q VSS 1g
rqb_r10c10 xr10c10_qb VSS 1g
rq_r10c11 xr10c11_q VSS 1g
rqb_r10c11 xr10c11_qb VSS 1g
rq_r10c12 xr10c12_q VSS 1g
rqb_r10c12 xr10c12_qb VSS 1g
rq_r10c13 xr10c13_q VSS 1g
rqb_r10c13 xr10c13_qb VSS 1g
rq_r10c14 xr10c14_q VSS 1g
rqb_r10c14 xr10c14_qb VSS 1g
rq_r10c15 xr10c15_q VSS 1g
rqb_r10c15 xr10c15_qb VSS 1g
rq_r11c0 xr11c0_q VSS 1g
rqb_r11c0 xr11c0_qb VSS 1g
rq_r11c1 xr11c1_q VSS 1g
rqb_r11c1 xr11c1_qb VSS 1g
rq_r11c2 xr11c2_q VSS 1g
rqb_r11c2 xr11c2_qb VSS 1g
rq_r11c3 xr11c3_q VSS 1g
rqb_r11c3 xr11c3_qb VSS 1g
rq_r11c4 xr11c4_q VSS 1g
rqb_r11c4 xr11c4_qb VSS 1g
rq_r11c5 xr11c5_q VSS 1g
rqb_r11c5 xr11c5_qb VSS 1g
rq_r11c6 xr11c6_q VSS 1g
rqb_r11c6 xr11c6_qb VSS 1g
rq_r11c7 xr11c7_q VSS 1g
rqb_r11c7 xr11c7_qb VSS 1g
rq_r11c8 xr11c8_q VSS 1g
rqb_r11c8 xr11c8_qb VSS 1g
rq_r11c9 xr11c9_q VSS 1g
rqb_r11c9 xr11c9_qb VSS 1g
rq_r11c10 xr11c10_q VSS 1g
rqb_r11c10 xr11c10_qb VSS 1g
rq_r11c11 xr11c11_q VSS 1g
rqb_r11c11 xr11c11_qb VSS 1g
rq_r11c12 xr11c12_q VSS 1g
rqb_r11c12 xr11c12_qb VSS 1g
rq_r11c13 xr11c13_q VSS 1g
rqb_r11c13 xr11c13_qb VSS 1g
rq_r11c14 xr11c14_q VSS 1g
rqb_r11c14 xr11c14_qb VSS 1g
rq_r11c15 xr11c15_q VSS 1g
rqb_r11c15 xr11c15_qb VSS 1g
rq_r12c0 xr12c0_q VSS 1g
rqb_r12c0 xr12c0_qb VSS 1g
rq_r12c1 xr12c1_q VSS 1g
rqb_r12c1 xr12c1_qb VSS 1g
rq_r12c2 xr12c2_q VSS 1g
rqb_r12c2 xr12c2_qb VSS 1g
rq_r12c3 xr12c3_q VSS 1g
rqb_r12c3 xr12c3_qb VSS 1g
rq_r12c4 xr12c4_q VSS 1g
rqb_r12c4 xr12c4_qb VSS 1g
rq_r12c5 xr12c5_q VSS 1g
rqb_r12c5 xr12c5_qb VSS 1g
rq_r12c6 xr12c6_q VSS 1g
rqb_r12c6 xr12c6_qb VSS 1g
rq_r12c7 xr12c7_q VSS 1g
rqb_r12c7 xr12c7_qb VSS 1g
rq_r12c8 xr12c8_q VSS 1g
rqb_r12c8 xr12c8_qb VSS 1g
rq_r12c9 xr12c9_q VSS 1g
rqb_r12c9 xr12c9_qb VSS 1g
rq_r12c10 xr12c10_q VSS 1g
rqb_r12c10 xr12c10_qb VSS 1g
rq_r12c11 xr12c11_q VSS 1g
rqb_r12c11 xr12c11_qb VSS 1g
rq_r12c12 xr12c12_q VSS 1g
rqb_r12c12 xr12c12_qb VSS 1g
rq_r12c13 xr12c13_q VSS 1g
rqb_r12c13 xr12c13_qb VSS 1g
rq_r12c14 xr12c14_q VSS 1g
rqb_r12c14 xr12c14_qb VSS 1g
rq_r12c15 xr12c15_q VSS 1g
rqb_r12c15 xr12c15_qb VSS 1g
rq_r13c0 xr13c0_q VSS 1g
rqb_r13c0 xr13c0_qb VSS 1g
rq_r13c1 xr13c1_q VSS 1g
rqb_r13c1 xr13c1_qb VSS 1g
rq_r13c2 xr13c2_q VSS 1g
rqb_r13c2 xr13c2_qb VSS 1g
rq_r13c3 xr13c3_q VSS 1g
rqb_r13c3 xr13c3_qb VSS 1g
rq_r13c4 xr13c4_q VSS 1g
rqb_r13c4 xr13c4_qb VSS 1g
rq_r13c5 xr13c5_q VSS 1g
rqb_r13c5 xr13c5_qb VSS 1g
rq_r13c6 xr13c6_q VSS 1g
rqb_r13c6 xr13c6_qb VSS 1g
rq_r13c7 xr13c7_q VSS 1g
rqb_r13c7 xr13c7_qb VSS 1g
rq_r13c8 xr13c8_q VSS 1g
rqb_r13c8 xr13c8_qb VSS 1g
rq_r13c9 xr13c9_q VSS 1g
rqb_r13c9 xr13c9_qb VSS 1g
rq_r13c10 xr13c10_q VSS 1g
rqb_r13c10 xr13c10_qb VSS 1g
rq_r13c11 xr13c11_q VSS 1g
rqb_r13c11 xr13c11_qb VSS 1g
rq_r13c12 xr13c12_q VSS 1g
rqb_r13c12 xr13c12_qb VSS 1g
rq_r13c13 xr13c13_q VSS 1g
rqb_r13c13 xr13c13_qb VSS 1g
rq_r13c14 xr13c14_q VSS 1g
rqb_r13c14 xr13c14_qb VSS 1g
rq_r13c15 xr13c15_q VSS 1g
rqb_r13c15 xr13c15_qb VSS 1g
rq_r14c0 xr14c0_q VSS 1g
rqb_r14c0 xr14c0_qb VSS 1g
rq_r14c1 xr14c1_q VSS 1g
rqb_r14c1 xr14c1_qb VSS 1g
rq_r14c2 xr14c2_q VSS 1g
rqb_r14c2 xr14c2_qb VSS 1g
rq_r14c3 xr14c3_q VSS 1g
rqb_r14c3 xr14c3_qb VSS 1g
rq_r14c4 xr14c4_q VSS 1g
rqb_r14c4 xr14c4_qb VSS 1g
rq_r14c5 xr14c5_q VSS 1g
rqb_r14c5 xr14c5_qb VSS 1g
rq_r14c6 xr14c6_q VSS 1g
rqb_r14c6 xr14c6_qb VSS 1g
rq_r14c7 xr14c7_q VSS 1g
rqb_r14c7 xr14c7_qb VSS 1g
rq_r14c8 xr14c8_q VSS 1g
rqb_r14c8 xr14c8_qb VSS 1g
rq_r14c9 xr14c9_q VSS 1g
rqb_r14c9 xr14c9_qb VSS 1g
rq_r14c10 xr14c10_q VSS 1g
rqb_r14c10 xr14c10_qb VSS 1g
rq_r14c11 xr14c11_q VSS 1g
rqb_r14c11 xr14c11_qb VSS 1g
rq_r14c12 xr14c12_q VSS 1g
rqb_r14c12 xr14c12_qb VSS 1g
rq_r14c13 xr14c13_q VSS 1g
rqb_r14c13 xr14c13_qb VSS 1g
rq_r14c14 xr14c14_q VSS 1g
rqb_r14c14 xr14c14_qb VSS 1g
rq_r14c15 xr14c15_q VSS 1g
rqb_r14c15 xr14c15_qb VSS 1g
rq_r15c0 xr15c0_q VSS 1g
rqb_r15c0 xr15c0_qb VSS 1g
rq_r15c1 xr15c1_q VSS 1g
rqb_r15c1 xr15c1_qb VSS 1g
rq_r15c2 xr15c2_q VSS 1g
rqb_r15c2 xr15c2_qb VSS 1g
rq_r15c3 xr15c3_q VSS 1g
rqb_r15c3 xr15c3_qb VSS 1g
rq_r15c4 xr15c4_q VSS 1g
rqb_r15c4 xr15c4_qb VSS 1g
rq_r15c5 xr15c5_q VSS 1g
rqb_r15c5 xr15c5_qb VSS 1g
rq_r15c6 xr15c6_q VSS 1g
rqb_r15c6 xr15c6_qb VSS 1g
rq_r15c7 xr15c7_q VSS 1g
rqb_r15c7 xr15c7_qb VSS 1g
rq_r15c8 xr15c8_q VSS 1g
rqb_r15c8 xr15c8_qb VSS 1g
rq_r15c9 xr15c9_q VSS 1g
rqb_r15c9 xr15c9_qb VSS 1g
rq_r15c10 xr15c10_q VSS 1g
rqb_r15c10 xr15c10_qb VSS 1g
rq_r15c11 xr15c11_q VSS 1g
rqb_r15c11 xr15c11_qb VSS 1g
rq_r15c12 xr15c12_q VSS 1g
rqb_r15c12 xr15c12_qb VSS 1g
rq_r15c13 xr15c13_q VSS 1g
rqb_r15c13 xr15c13_qb VSS 1g
rq_r15c14 xr15c14_q VSS 1g
rqb_r15c14 xr15c14_qb VSS 1g
rq_r15c15 xr15c15_q VSS 1g
rqb_r15c15 xr15c15_qb VSS 1g
rt_qb0 qb0 VSS 1g
rt_qb1 qb1 VSS 1g
rt_qb2 qb2 VSS 1g
rt_qb3 qb3 VSS 1g
rt_qb4 qb4 VSS 1g
rt_qb5 qb5 VSS 1g
rt_qb6 qb6 VSS 1g
rt_qb7 qb7 VSS 1g
rt_qb8 qb8 VSS 1g
rt_qb9 qb9 VSS 1g
rt_qb10 qb10 VSS 1g
rt_qb11 qb11 VSS 1g
rt_qb12 qb12 VSS 1g
rt_qb13 qb13 VSS 1g
rt_qb14 qb14 VSS 1g
rt_qb15 qb15 VSS 1g

* 100 ps edges centred on the crossing, so that the crossing falls exactly at the access time.
vsense0 Q0 VSS pwl(0 0 {t_read0+a0-50e-12} 0 {t_read0+a0+50e-12} 1.2
+ {t_read1+b0-50e-12} 1.2 {t_read1+b0+50e-12} 0)
vsense1 Q1 VSS pwl(0 1.2 {t_read0+a1-50e-12} 1.2 {t_read0+a1+50e-12} 0
+ {t_read1+b1-50e-12} 0 {t_read1+b1+50e-12} 1.2)
vsense2 Q2 VSS pwl(0 0 {t_read0+a2-50e-12} 0 {t_read0+a2+50e-12} 1.2
+ {t_read1+b2-50e-12} 1.2 {t_read1+b2+50e-12} 0)
vsense3 Q3 VSS pwl(0 1.2 {t_read0+a3-50e-12} 1.2 {t_read0+a3+50e-12} 0
+ {t_read1+b3-50e-12} 0 {t_read1+b3+50e-12} 1.2)
vsense4 Q4 VSS pwl(0 0 {t_read0+a4-50e-12} 0 {t_read0+a4+50e-12} 1.2
+ {t_read1+b4-50e-12} 1.2 {t_read1+b4+50e-12} 0)
vsense5 Q5 VSS pwl(0 1.2 {t_read0+a5-50e-12} 1.2 {t_read0+a5+50e-12} 0
+ {t_read1+b5-50e-12} 0 {t_read1+b5+50e-12} 1.2)
vsense6 Q6 VSS pwl(0 0 {t_read0+a6-50e-12} 0 {t_read0+a6+50e-12} 1.2
+ {t_read1+b6-50e-12} 1.2 {t_read1+b6+50e-12} 0)
vsense7 Q7 VSS pwl(0 1.2 {t_read0+a7-50e-12} 1.2 {t_read0+a7+50e-12} 0
+ {t_read1+b7-50e-12} 0 {t_read1+b7+50e-12} 1.2)
vsense8 Q8 VSS pwl(0 0 {t_read0+a8-50e-12} 0 {t_read0+a8+50e-12} 1.2
+ {t_read1+b8-50e-12} 1.2 {t_read1+b8+50e-12} 0)
vsense9 Q9 VSS pwl(0 1.2 {t_read0+a9-50e-12} 1.2 {t_read0+a9+50e-12} 0
+ {t_read1+b9-50e-12} 0 {t_read1+b9+50e-12} 1.2)
vsense10 Q10 VSS pwl(0 0 {t_read0+a10-50e-12} 0 {t_read0+a10+50e-12} 1.2
+ {t_read1+b10-50e-12} 1.2 {t_read1+b10+50e-12} 0)
vsense11 Q11 VSS pwl(0 1.2 {t_read0+a11-50e-12} 1.2 {t_read0+a11+50e-12} 0
+ {t_read1+b11-50e-12} 0 {t_read1+b11+50e-12} 1.2)
vsense12 Q12 VSS pwl(0 0 {t_read0+a12-50e-12} 0 {t_read0+a12+50e-12} 1.2
+ {t_read1+b12-50e-12} 1.2 {t_read1+b12+50e-12} 0)
vsense13 Q13 VSS pwl(0 1.2 {t_read0+a13-50e-12} 1.2 {t_read0+a13+50e-12} 0
+ {t_read1+b13-50e-12} 0 {t_read1+b13+50e-12} 1.2)
vsense14 Q14 VSS pwl(0 0 {t_read0+a14-50e-12} 0 {t_read0+a14+50e-12} 1.2
+ {t_read1+b14-50e-12} 1.2 {t_read1+b14+50e-12} 0)
vsense15 Q15 VSS pwl(0 1.2 {t_read0+a15-50e-12} 1.2 {t_read0+a15+50e-12} 0
+ {t_read1+b15-50e-12} 0 {t_read1+b15+50e-12} 1.2)
.ends

* DECODER
.subckt puf_rowdec ROW0 ROW1 ROW2 ROW3 WLE DIS PARK WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDD VSS
rt_row0 ROW0 VSS 1g
rt_row1 ROW1 VSS 1g
rt_row2 ROW2 VSS 1g
rt_row3 ROW3 VSS 1g
rt_wle WLE VSS 1g
rt_dis DIS VSS 1g
rt_park PARK VSS 1g
rt_vdd VDD VSS 1g
vwl0 WL0 VSS pwl(0 0 10.2e-9 0 10.3e-9 1.2 20.2e-9 1.2 20.3e-9 0)
vwl1 WL1 VSS pwl(0 0 30.2e-9 0 30.3e-9 1.2 40.2e-9 1.2 40.3e-9 0)
vwl2 WL2 VSS 0
vwl3 WL3 VSS 0
vwl4 WL4 VSS 0
vwl5 WL5 VSS 0
vwl6 WL6 VSS 0
vwl7 WL7 VSS 0
vwl8 WL8 VSS 0
vwl9 WL9 VSS 0
vwl10 WL10 VSS 0
vwl11 WL11 VSS 0
vwl12 WL12 VSS 0
vwl13 WL13 VSS 0
vwl14 WL14 VSS 0
vwl15 WL15 VSS 0
.ends

* TIMER
.subckt puf_timer ACLK RD WR DIS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PCH_N WLE WEN
+ SAE LE DT0 DT1 DT2 DT3 DT4 DT5 DT6 DT7 DT8 DT9 DT10 DT11 DT12 DT13 DT14 DT15 DC0 DC1 DC2 DC3 DC4
+ DC5 DC6 DC7 DC8 DC9 DC10 DC11 DC12 DC13 DC14 DC15 VDD VSS
rt_aclk ACLK VSS 1g
rt_rd RD VSS 1g
rt_wr WR VSS 1g
rt_dis DIS VSS 1g
rt_d0 D0 VSS 1g
rt_d1 D1 VSS 1g
rt_d2 D2 VSS 1g
rt_d3 D3 VSS 1g
rt_d4 D4 VSS 1g
rt_d5 D5 VSS 1g
rt_d6 D6 VSS 1g
rt_d7 D7 VSS 1g
rt_d8 D8 VSS 1g
rt_d9 D9 VSS 1g
rt_d10 D10 VSS 1g
rt_d11 D11 VSS 1g
rt_d12 D12 VSS 1g
rt_d13 D13 VSS 1g
rt_d14 D14 VSS 1g
rt_d15 D15 VSS 1g
rt_vdd VDD VSS 1g
vsae SAE VSS pwl(0 0 12.2e-9 0 12.3e-9 1.2 20.1e-9 1.2 20.2e-9 0
+ 32.2e-9 0 32.3e-9 1.2 40.1e-9 1.2 40.2e-9 0)
vpch_n PCH_N VSS 0
vwle WLE VSS 0
vwen WEN VSS 0
vle LE VSS 0
vdt0 DT0 VSS 0
vdt1 DT1 VSS 0
vdt2 DT2 VSS 0
vdt3 DT3 VSS 0
vdt4 DT4 VSS 0
vdt5 DT5 VSS 0
vdt6 DT6 VSS 0
vdt7 DT7 VSS 0
vdt8 DT8 VSS 0
vdt9 DT9 VSS 0
vdt10 DT10 VSS 0
vdt11 DT11 VSS 0
vdt12 DT12 VSS 0
vdt13 DT13 VSS 0
vdt14 DT14 VSS 0
vdt15 DT15 VSS 0
vdc0 DC0 VSS 0
vdc1 DC1 VSS 0
vdc2 DC2 VSS 0
vdc3 DC3 VSS 0
vdc4 DC4 VSS 0
vdc5 DC5 VSS 0
vdc6 DC6 VSS 0
vdc7 DC7 VSS 0
vdc8 DC8 VSS 0
vdc9 DC9 VSS 0
vdc10 DC10 VSS 0
vdc11 DC11 VSS 0
vdc12 DC12 VSS 0
vdc13 DC13 VSS 0
vdc14 DC14 VSS 0
vdc15 DC15 VSS 0
.ends

* HEADER
.subckt puf_header VDD VDDA HDR_ON VSS
rt_vdd VDD VSS 1g
rt_hdr_on HDR_ON VSS 1g
vvdda VDDA VSS 1.2
.ends

* FOOTER
* VSSA rises 3 mV for 1 ns in the row 1 read.
.subckt puf_footer VSSA SLEEP VDD VSS
rt_sleep SLEEP VSS 1g
rt_vdd VDD VSS 1g
vvssa VSSA VSS pwl(0 0 31e-9 0 31.1e-9 3e-3 32e-9 3e-3 32.1e-9 0)
.ends

* SLEEP SWITCH
* VDDP dips by 3% for 1 ns in the row 0 read.
.subckt puf_sleep SLEEP VDDP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WEN SAE PCH_N
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
rt_sleep SLEEP VSS 1g
rt_vdd VDD VSS 1g
vvddp VDDP VSS pwl(0 1.2 11e-9 1.2 11.1e-9 1.164 12e-9 1.164 12.1e-9 1.2)
.ends

* CELL

* BUFFERS
* Ideal followers, so Q at the pin crosses with the sense output and ACLK reaches the timer at once.
.subckt sg13g2_buf_1 X A VDD VSS
rt_vdd VDD VSS 1g
efollow X VSS A VSS 1
.ends
.subckt sg13g2_buf_2 X A VDD VSS
rt_vdd VDD VSS 1g
efollow X VSS A VSS 1
.ends
