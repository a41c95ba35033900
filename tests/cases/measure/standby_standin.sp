* The macro holds the checkerboard of the deck (a 1 where row and column add up to an even number)
* with three storage nodes on the wrong side: r5c7 has flipped and q of r10c0 sits at 0.3 V. The supply draws
* 10 uA until 1.9 us and 0.5 uA from 1.901 us, of which 300 nA is the array's switch and 40 nA the
* sleep switch, so an averaging window that starts early reads high.

.subckt puf_macro aclk rd wr dis wl_park hdr_on sleep hold_en row0 row1 row2 row3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss

* PIN TERMINATIONS
rt_aclk aclk vss 1g
rt_rd rd vss 1g
rt_wr wr vss 1g
rt_dis dis vss 1g
rt_wl_park wl_park vss 1g
rt_hdr_on hdr_on vss 1g
rt_sleep sleep vss 1g
rt_hold_en hold_en vss 1g
rt_row0 row0 vss 1g
rt_row1 row1 vss 1g
rt_row2 row2 vss 1g
rt_row3 row3 vss 1g
rt_d0 d0 vss 1g
rt_d1 d1 vss 1g
rt_d2 d2 vss 1g
rt_d3 d3 vss 1g
rt_d4 d4 vss 1g
rt_d5 d5 vss 1g
rt_d6 d6 vss 1g
rt_d7 d7 vss 1g
rt_d8 d8 vss 1g
rt_d9 d9 vss 1g
rt_d10 d10 vss 1g
rt_d11 d11 vss 1g
rt_d12 d12 vss 1g
rt_d13 d13 vss 1g
rt_d14 d14 vss 1g
rt_d15 d15 vss 1g
rt_q0 q0 vss 1g
rt_q1 q1 vss 1g
rt_q2 q2 vss 1g
rt_q3 q3 vss 1g
rt_q4 q4 vss 1g
rt_q5 q5 vss 1g
rt_q6 q6 vss 1g
rt_q7 q7 vss 1g
rt_q8 q8 vss 1g
rt_q9 q9 vss 1g
rt_q10 q10 vss 1g
rt_q11 q11 vss 1g
rt_q12 q12 vss 1g
rt_q13 q13 vss 1g
rt_q14 q14 vss 1g
rt_q15 q15 vss 1g

* SUPPLY LOAD
rload vdd sink 1meg   ; 1 V across it is 1 uA
vsink sink vss pwl(0 -8.8 1.9e-6 -8.8 1.901e-6 1.04)
varray vdd array 0
iarray array vss 300n
vperiphery vdd periphery 0
iperiphery periphery vss 40n

* RAILS
* VSSA creeps up 0.4 mV over the averaging window.
vvdda vdda_source vss 1.2
rvdda vdda_source vdda 1
vvssa vssa_source vss pwl(0 0.1 2e-6 0.25 3e-6 0.2504)
rvssa vssa_source vssa 1
vvddp vddp_source vss 0.02
rvddp vddp_source vddp 1
rt_wl0 wl0 vss 1g
rt_pch_n pch_n vss 1g

* CORE
xcore vss standin_core
.ends

.subckt standin_core vss
* The deck sets every storage node by .ic, which ngspice cannot apply to a source node, so each node
* is copied in through 1 ohm that carries no current.
vq_r0c0 sq_r0c0 vss 1.2
rq_r0c0 sq_r0c0 xr0c0_q 1
vqb_r0c0 sqb_r0c0 vss 0.25
rqb_r0c0 sqb_r0c0 xr0c0_qb 1
vq_r0c1 sq_r0c1 vss 0.25
rq_r0c1 sq_r0c1 xr0c1_q 1
vqb_r0c1 sqb_r0c1 vss 1.2
rqb_r0c1 sqb_r0c1 xr0c1_qb 1
vq_r0c2 sq_r0c2 vss 1.2
rq_r0c2 sq_r0c2 xr0c2_q 1
vqb_r0c2 sqb_r0c2 vss 0.25
rqb_r0c2 sqb_r0c2 xr0c2_qb 1
vq_r0c3 sq_r0c3 vss 0.25
rq_r0c3 sq_r0c3 xr0c3_q 1
vqb_r0c3 sqb_r0c3 vss 1.2
rqb_r0c3 sqb_r0c3 xr0c3_qb 1
vq_r0c4 sq_r0c4 vss 1.2
rq_r0c4 sq_r0c4 xr0c4_q 1
vqb_r0c4 sqb_r0c4 vss 0.25
rqb_r0c4 sqb_r0c4 xr0c4_qb 1
vq_r0c5 sq_r0c5 vss 0.25
rq_r0c5 sq_r0c5 xr0c5_q 1
vqb_r0c5 sqb_r0c5 vss 1.2
rqb_r0c5 sqb_r0c5 xr0c5_qb 1
vq_r0c6 sq_r0c6 vss 1.2
rq_r0c6 sq_r0c6 xr0c6_q 1
vqb_r0c6 sqb_r0c6 vss 0.25
rqb_r0c6 sqb_r0c6 xr0c6_qb 1
vq_r0c7 sq_r0c7 vss 0.25
rq_r0c7 sq_r0c7 xr0c7_q 1
vqb_r0c7 sqb_r0c7 vss 1.2
rqb_r0c7 sqb_r0c7 xr0c7_qb 1
vq_r0c8 sq_r0c8 vss 1.2
rq_r0c8 sq_r0c8 xr0c8_q 1
vqb_r0c8 sqb_r0c8 vss 0.25
rqb_r0c8 sqb_r0c8 xr0c8_qb 1
vq_r0c9 sq_r0c9 vss 0.25
rq_r0c9 sq_r0c9 xr0c9_q 1
vqb_r0c9 sqb_r0c9 vss 1.2
rqb_r0c9 sqb_r0c9 xr0c9_qb 1
vq_r0c10 sq_r0c10 vss 1.2
rq_r0c10 sq_r0c10 xr0c10_q 1
vqb_r0c10 sqb_r0c10 vss 0.25
rqb_r0c10 sqb_r0c10 xr0c10_qb 1
vq_r0c11 sq_r0c11 vss 0.25
rq_r0c11 sq_r0c11 xr0c11_q 1
vqb_r0c11 sqb_r0c11 vss 1.2
rqb_r0c11 sqb_r0c11 xr0c11_qb 1
vq_r0c12 sq_r0c12 vss 1.2
rq_r0c12 sq_r0c12 xr0c12_q 1
vqb_r0c12 sqb_r0c12 vss 0.25
rqb_r0c12 sqb_r0c12 xr0c12_qb 1
vq_r0c13 sq_r0c13 vss 0.25
rq_r0c13 sq_r0c13 xr0c13_q 1
vqb_r0c13 sqb_r0c13 vss 1.2
rqb_r0c13 sqb_r0c13 xr0c13_qb 1
vq_r0c14 sq_r0c14 vss 1.2
rq_r0c14 sq_r0c14 xr0c14_q 1
vqb_r0c14 sqb_r0c14 vss 0.25
rqb_r0c14 sqb_r0c14 xr0c14_qb 1
vq_r0c15 sq_r0c15 vss 0.25
rq_r0c15 sq_r0c15 xr0c15_q 1
vqb_r0c15 sqb_r0c15 vss 1.2
rqb_r0c15 sqb_r0c15 xr0c15_qb 1
vq_r1c0 sq_r1c0 vss 0.25
rq_r1c0 sq_r1c0 xr1c0_q 1
vqb_r1c0 sqb_r1c0 vss 1.2
rqb_r1c0 sqb_r1c0 xr1c0_qb 1
vq_r1c1 sq_r1c1 vss 1.2
rq_r1c1 sq_r1c1 xr1c1_q 1
vqb_r1c1 sqb_r1c1 vss 0.25
rqb_r1c1 sqb_r1c1 xr1c1_qb 1
vq_r1c2 sq_r1c2 vss 0.25
rq_r1c2 sq_r1c2 xr1c2_q 1
vqb_r1c2 sqb_r1c2 vss 1.2
rqb_r1c2 sqb_r1c2 xr1c2_qb 1
vq_r1c3 sq_r1c3 vss 1.2
rq_r1c3 sq_r1c3 xr1c3_q 1
vqb_r1c3 sqb_r1c3 vss 0.25
rqb_r1c3 sqb_r1c3 xr1c3_qb 1
vq_r1c4 sq_r1c4 vss 0.25
rq_r1c4 sq_r1c4 xr1c4_q 1
vqb_r1c4 sqb_r1c4 vss 1.2
rqb_r1c4 sqb_r1c4 xr1c4_qb 1
vq_r1c5 sq_r1c5 vss 1.2
rq_r1c5 sq_r1c5 xr1c5_q 1
vqb_r1c5 sqb_r1c5 vss 0.25
rqb_r1c5 sqb_r1c5 xr1c5_qb 1
vq_r1c6 sq_r1c6 vss 0.25
rq_r1c6 sq_r1c6 xr1c6_q 1
vqb_r1c6 sqb_r1c6 vss 1.2
rqb_r1c6 sqb_r1c6 xr1c6_qb 1
vq_r1c7 sq_r1c7 vss 1.2
rq_r1c7 sq_r1c7 xr1c7_q 1
vqb_r1c7 sqb_r1c7 vss 0.25
rqb_r1c7 sqb_r1c7 xr1c7_qb 1
vq_r1c8 sq_r1c8 vss 0.25
rq_r1c8 sq_r1c8 xr1c8_q 1
vqb_r1c8 sqb_r1c8 vss 1.2
rqb_r1c8 sqb_r1c8 xr1c8_qb 1
vq_r1c9 sq_r1c9 vss 1.2
rq_r1c9 sq_r1c9 xr1c9_q 1
vqb_r1c9 sqb_r1c9 vss 0.25
rqb_r1c9 sqb_r1c9 xr1c9_qb 1
vq_r1c10 sq_r1c10 vss 0.25
rq_r1c10 sq_r1c10 xr1c10_q 1
vqb_r1c10 sqb_r1c10 vss 1.2
rqb_r1c10 sqb_r1c10 xr1c10_qb 1
vq_r1c11 sq_r1c11 vss 1.2
rq_r1c11 sq_r1c11 xr1c11_q 1
vqb_r1c11 sqb_r1c11 vss 0.25
rqb_r1c11 sqb_r1c11 xr1c11_qb 1
vq_r1c12 sq_r1c12 vss 0.25
rq_r1c12 sq_r1c12 xr1c12_q 1
vqb_r1c12 sqb_r1c12 vss 1.2
rqb_r1c12 sqb_r1c12 xr1c12_qb 1
vq_r1c13 sq_r1c13 vss 1.2
rq_r1c13 sq_r1c13 xr1c13_q 1
vqb_r1c13 sqb_r1c13 vss 0.25
rqb_r1c13 sqb_r1c13 xr1c13_qb 1
vq_r1c14 sq_r1c14 vss 0.25
rq_r1c14 sq_r1c14 xr1c14_q 1
vqb_r1c14 sqb_r1c14 vss 1.2
rqb_r1c14 sqb_r1c14 xr1c14_qb 1
vq_r1c15 sq_r1c15 vss 1.2
rq_r1c15 sq_r1c15 xr1c15_q 1
vqb_r1c15 sqb_r1c15 vss 0.25
rqb_r1c15 sqb_r1c15 xr1c15_qb 1
vq_r2c0 sq_r2c0 vss 1.2
rq_r2c0 sq_r2c0 xr2c0_q 1
vqb_r2c0 sqb_r2c0 vss 0.25
rqb_r2c0 sqb_r2c0 xr2c0_qb 1
vq_r2c1 sq_r2c1 vss 0.25
rq_r2c1 sq_r2c1 xr2c1_q 1
vqb_r2c1 sqb_r2c1 vss 1.2
rqb_r2c1 sqb_r2c1 xr2c1_qb 1
vq_r2c2 sq_r2c2 vss 1.2
rq_r2c2 sq_r2c2 xr2c2_q 1
vqb_r2c2 sqb_r2c2 vss 0.25
rqb_r2c2 sqb_r2c2 xr2c2_qb 1
vq_r2c3 sq_r2c3 vss 0.25
rq_r2c3 sq_r2c3 xr2c3_q 1
vqb_r2c3 sqb_r2c3 vss 1.2
rqb_r2c3 sqb_r2c3 xr2c3_qb 1
vq_r2c4 sq_r2c4 vss 1.2
rq_r2c4 sq_r2c4 xr2c4_q 1
vqb_r2c4 sqb_r2c4 vss 0.25
rqb_r2c4 sqb_r2c4 xr2c4_qb 1
vq_r2c5 sq_r2c5 vss 0.25
rq_r2c5 sq_r2c5 xr2c5_q 1
vqb_r2c5 sqb_r2c5 vss 1.2
rqb_r2c5 sqb_r2c5 xr2c5_qb 1
vq_r2c6 sq_r2c6 vss 1.2
rq_r2c6 sq_r2c6 xr2c6_q 1
vqb_r2c6 sqb_r2c6 vss 0.25
rqb_r2c6 sqb_r2c6 xr2c6_qb 1
vq_r2c7 sq_r2c7 vss 0.25
rq_r2c7 sq_r2c7 xr2c7_q 1
vqb_r2c7 sqb_r2c7 vss 1.2
rqb_r2c7 sqb_r2c7 xr2c7_qb 1
vq_r2c8 sq_r2c8 vss 1.2
rq_r2c8 sq_r2c8 xr2c8_q 1
vqb_r2c8 sqb_r2c8 vss 0.25
rqb_r2c8 sqb_r2c8 xr2c8_qb 1
vq_r2c9 sq_r2c9 vss 0.25
rq_r2c9 sq_r2c9 xr2c9_q 1
vqb_r2c9 sqb_r2c9 vss 1.2
rqb_r2c9 sqb_r2c9 xr2c9_qb 1
vq_r2c10 sq_r2c10 vss 1.2
rq_r2c10 sq_r2c10 xr2c10_q 1
vqb_r2c10 sqb_r2c10 vss 0.25
rqb_r2c10 sqb_r2c10 xr2c10_qb 1
vq_r2c11 sq_r2c11 vss 0.25
rq_r2c11 sq_r2c11 xr2c11_q 1
vqb_r2c11 sqb_r2c11 vss 1.2
rqb_r2c11 sqb_r2c11 xr2c11_qb 1
vq_r2c12 sq_r2c12 vss 1.2
rq_r2c12 sq_r2c12 xr2c12_q 1
vqb_r2c12 sqb_r2c12 vss 0.25
rqb_r2c12 sqb_r2c12 xr2c12_qb 1
vq_r2c13 sq_r2c13 vss 0.25
rq_r2c13 sq_r2c13 xr2c13_q 1
vqb_r2c13 sqb_r2c13 vss 1.2
rqb_r2c13 sqb_r2c13 xr2c13_qb 1
vq_r2c14 sq_r2c14 vss 1.2
rq_r2c14 sq_r2c14 xr2c14_q 1
vqb_r2c14 sqb_r2c14 vss 0.25
rqb_r2c14 sqb_r2c14 xr2c14_qb 1
vq_r2c15 sq_r2c15 vss 0.25
rq_r2c15 sq_r2c15 xr2c15_q 1
vqb_r2c15 sqb_r2c15 vss 1.2
rqb_r2c15 sqb_r2c15 xr2c15_qb 1
vq_r3c0 sq_r3c0 vss 0.25
rq_r3c0 sq_r3c0 xr3c0_q 1
vqb_r3c0 sqb_r3c0 vss 1.2
rqb_r3c0 sqb_r3c0 xr3c0_qb 1
vq_r3c1 sq_r3c1 vss 1.2
rq_r3c1 sq_r3c1 xr3c1_q 1
vqb_r3c1 sqb_r3c1 vss 0.25
rqb_r3c1 sqb_r3c1 xr3c1_qb 1
vq_r3c2 sq_r3c2 vss 0.25
rq_r3c2 sq_r3c2 xr3c2_q 1
vqb_r3c2 sqb_r3c2 vss 1.2
rqb_r3c2 sqb_r3c2 xr3c2_qb 1
vq_r3c3 sq_r3c3 vss 1.2
rq_r3c3 sq_r3c3 xr3c3_q 1
vqb_r3c3 sqb_r3c3 vss 0.25
rqb_r3c3 sqb_r3c3 xr3c3_qb 1
vq_r3c4 sq_r3c4 vss 0.25
rq_r3c4 sq_r3c4 xr3c4_q 1
vqb_r3c4 sqb_r3c4 vss 1.2
rqb_r3c4 sqb_r3c4 xr3c4_qb 1
vq_r3c5 sq_r3c5 vss 1.2
rq_r3c5 sq_r3c5 xr3c5_q 1
vqb_r3c5 sqb_r3c5 vss 0.25
rqb_r3c5 sqb_r3c5 xr3c5_qb 1
vq_r3c6 sq_r3c6 vss 0.25
rq_r3c6 sq_r3c6 xr3c6_q 1
vqb_r3c6 sqb_r3c6 vss 1.2
rqb_r3c6 sqb_r3c6 xr3c6_qb 1
vq_r3c7 sq_r3c7 vss 1.2
rq_r3c7 sq_r3c7 xr3c7_q 1
vqb_r3c7 sqb_r3c7 vss 0.25
rqb_r3c7 sqb_r3c7 xr3c7_qb 1
vq_r3c8 sq_r3c8 vss 0.25
rq_r3c8 sq_r3c8 xr3c8_q 1
vqb_r3c8 sqb_r3c8 vss 1.2
rqb_r3c8 sqb_r3c8 xr3c8_qb 1
vq_r3c9 sq_r3c9 vss 1.2
rq_r3c9 sq_r3c9 xr3c9_q 1
vqb_r3c9 sqb_r3c9 vss 0.25
rqb_r3c9 sqb_r3c9 xr3c9_qb 1
vq_r3c10 sq_r3c10 vss 0.25
rq_r3c10 sq_r3c10 xr3c10_q 1
vqb_r3c10 sqb_r3c10 vss 1.2
rqb_r3c10 sqb_r3c10 xr3c10_qb 1
vq_r3c11 sq_r3c11 vss 1.2
rq_r3c11 sq_r3c11 xr3c11_q 1
vqb_r3c11 sqb_r3c11 vss 0.25
rqb_r3c11 sqb_r3c11 xr3c11_qb 1
vq_r3c12 sq_r3c12 vss 0.25
rq_r3c12 sq_r3c12 xr3c12_q 1
vqb_r3c12 sqb_r3c12 vss 1.2
rqb_r3c12 sqb_r3c12 xr3c12_qb 1
vq_r3c13 sq_r3c13 vss 1.2
rq_r3c13 sq_r3c13 xr3c13_q 1
vqb_r3c13 sqb_r3c13 vss 0.25
rqb_r3c13 sqb_r3c13 xr3c13_qb 1
vq_r3c14 sq_r3c14 vss 0.25
rq_r3c14 sq_r3c14 xr3c14_q 1
vqb_r3c14 sqb_r3c14 vss 1.2
rqb_r3c14 sqb_r3c14 xr3c14_qb 1
vq_r3c15 sq_r3c15 vss 1.2
rq_r3c15 sq_r3c15 xr3c15_q 1
vqb_r3c15 sqb_r3c15 vss 0.25
rqb_r3c15 sqb_r3c15 xr3c15_qb 1
vq_r4c0 sq_r4c0 vss 1.2
rq_r4c0 sq_r4c0 xr4c0_q 1
vqb_r4c0 sqb_r4c0 vss 0.25
rqb_r4c0 sqb_r4c0 xr4c0_qb 1
vq_r4c1 sq_r4c1 vss 0.25
rq_r4c1 sq_r4c1 xr4c1_q 1
vqb_r4c1 sqb_r4c1 vss 1.2
rqb_r4c1 sqb_r4c1 xr4c1_qb 1
vq_r4c2 sq_r4c2 vss 1.2
rq_r4c2 sq_r4c2 xr4c2_q 1
vqb_r4c2 sqb_r4c2 vss 0.25
rqb_r4c2 sqb_r4c2 xr4c2_qb 1
vq_r4c3 sq_r4c3 vss 0.25
rq_r4c3 sq_r4c3 xr4c3_q 1
vqb_r4c3 sqb_r4c3 vss 1.2
rqb_r4c3 sqb_r4c3 xr4c3_qb 1
vq_r4c4 sq_r4c4 vss 1.2
rq_r4c4 sq_r4c4 xr4c4_q 1
vqb_r4c4 sqb_r4c4 vss 0.25
rqb_r4c4 sqb_r4c4 xr4c4_qb 1
vq_r4c5 sq_r4c5 vss 0.25
rq_r4c5 sq_r4c5 xr4c5_q 1
vqb_r4c5 sqb_r4c5 vss 1.2
rqb_r4c5 sqb_r4c5 xr4c5_qb 1
vq_r4c6 sq_r4c6 vss 1.2
rq_r4c6 sq_r4c6 xr4c6_q 1
vqb_r4c6 sqb_r4c6 vss 0.25
rqb_r4c6 sqb_r4c6 xr4c6_qb 1
vq_r4c7 sq_r4c7 vss 0.25
rq_r4c7 sq_r4c7 xr4c7_q 1
vqb_r4c7 sqb_r4c7 vss 1.2
rqb_r4c7 sqb_r4c7 xr4c7_qb 1
vq_r4c8 sq_r4c8 vss 1.2
rq_r4c8 sq_r4c8 xr4c8_q 1
vqb_r4c8 sqb_r4c8 vss 0.25
rqb_r4c8 sqb_r4c8 xr4c8_qb 1
vq_r4c9 sq_r4c9 vss 0.25
rq_r4c9 sq_r4c9 xr4c9_q 1
vqb_r4c9 sqb_r4c9 vss 1.2
rqb_r4c9 sqb_r4c9 xr4c9_qb 1
vq_r4c10 sq_r4c10 vss 1.2
rq_r4c10 sq_r4c10 xr4c10_q 1
vqb_r4c10 sqb_r4c10 vss 0.25
rqb_r4c10 sqb_r4c10 xr4c10_qb 1
vq_r4c11 sq_r4c11 vss 0.25
rq_r4c11 sq_r4c11 xr4c11_q 1
vqb_r4c11 sqb_r4c11 vss 1.2
rqb_r4c11 sqb_r4c11 xr4c11_qb 1
vq_r4c12 sq_r4c12 vss 1.2
rq_r4c12 sq_r4c12 xr4c12_q 1
vqb_r4c12 sqb_r4c12 vss 0.25
rqb_r4c12 sqb_r4c12 xr4c12_qb 1
vq_r4c13 sq_r4c13 vss 0.25
rq_r4c13 sq_r4c13 xr4c13_q 1
vqb_r4c13 sqb_r4c13 vss 1.2
rqb_r4c13 sqb_r4c13 xr4c13_qb 1
vq_r4c14 sq_r4c14 vss 1.2
rq_r4c14 sq_r4c14 xr4c14_q 1
vqb_r4c14 sqb_r4c14 vss 0.25
rqb_r4c14 sqb_r4c14 xr4c14_qb 1
vq_r4c15 sq_r4c15 vss 0.25
rq_r4c15 sq_r4c15 xr4c15_q 1
vqb_r4c15 sqb_r4c15 vss 1.2
rqb_r4c15 sqb_r4c15 xr4c15_qb 1
vq_r5c0 sq_r5c0 vss 0.25
rq_r5c0 sq_r5c0 xr5c0_q 1
vqb_r5c0 sqb_r5c0 vss 1.2
rqb_r5c0 sqb_r5c0 xr5c0_qb 1
vq_r5c1 sq_r5c1 vss 1.2
rq_r5c1 sq_r5c1 xr5c1_q 1
vqb_r5c1 sqb_r5c1 vss 0.25
rqb_r5c1 sqb_r5c1 xr5c1_qb 1
vq_r5c2 sq_r5c2 vss 0.25
rq_r5c2 sq_r5c2 xr5c2_q 1
vqb_r5c2 sqb_r5c2 vss 1.2
rqb_r5c2 sqb_r5c2 xr5c2_qb 1
vq_r5c3 sq_r5c3 vss 1.2
rq_r5c3 sq_r5c3 xr5c3_q 1
vqb_r5c3 sqb_r5c3 vss 0.25
rqb_r5c3 sqb_r5c3 xr5c3_qb 1
vq_r5c4 sq_r5c4 vss 0.25
rq_r5c4 sq_r5c4 xr5c4_q 1
vqb_r5c4 sqb_r5c4 vss 1.2
rqb_r5c4 sqb_r5c4 xr5c4_qb 1
vq_r5c5 sq_r5c5 vss 1.2
rq_r5c5 sq_r5c5 xr5c5_q 1
vqb_r5c5 sqb_r5c5 vss 0.25
rqb_r5c5 sqb_r5c5 xr5c5_qb 1
vq_r5c6 sq_r5c6 vss 0.25
rq_r5c6 sq_r5c6 xr5c6_q 1
vqb_r5c6 sqb_r5c6 vss 1.2
rqb_r5c6 sqb_r5c6 xr5c6_qb 1
vq_r5c7 sq_r5c7 vss 0.3
rq_r5c7 sq_r5c7 xr5c7_q 1
vqb_r5c7 sqb_r5c7 vss 1.1
rqb_r5c7 sqb_r5c7 xr5c7_qb 1
vq_r5c8 sq_r5c8 vss 0.25
rq_r5c8 sq_r5c8 xr5c8_q 1
vqb_r5c8 sqb_r5c8 vss 1.2
rqb_r5c8 sqb_r5c8 xr5c8_qb 1
vq_r5c9 sq_r5c9 vss 1.2
rq_r5c9 sq_r5c9 xr5c9_q 1
vqb_r5c9 sqb_r5c9 vss 0.25
rqb_r5c9 sqb_r5c9 xr5c9_qb 1
vq_r5c10 sq_r5c10 vss 0.25
rq_r5c10 sq_r5c10 xr5c10_q 1
vqb_r5c10 sqb_r5c10 vss 1.2
rqb_r5c10 sqb_r5c10 xr5c10_qb 1
vq_r5c11 sq_r5c11 vss 1.2
rq_r5c11 sq_r5c11 xr5c11_q 1
vqb_r5c11 sqb_r5c11 vss 0.25
rqb_r5c11 sqb_r5c11 xr5c11_qb 1
vq_r5c12 sq_r5c12 vss 0.25
rq_r5c12 sq_r5c12 xr5c12_q 1
vqb_r5c12 sqb_r5c12 vss 1.2
rqb_r5c12 sqb_r5c12 xr5c12_qb 1
vq_r5c13 sq_r5c13 vss 1.2
rq_r5c13 sq_r5c13 xr5c13_q 1
vqb_r5c13 sqb_r5c13 vss 0.25
rqb_r5c13 sqb_r5c13 xr5c13_qb 1
vq_r5c14 sq_r5c14 vss 0.25
rq_r5c14 sq_r5c14 xr5c14_q 1
vqb_r5c14 sqb_r5c14 vss 1.2
rqb_r5c14 sqb_r5c14 xr5c14_qb 1
vq_r5c15 sq_r5c15 vss 1.2
rq_r5c15 sq_r5c15 xr5c15_q 1
vqb_r5c15 sqb_r5c15 vss 0.25
rqb_r5c15 sqb_r5c15 xr5c15_qb 1
vq_r6c0 sq_r6c0 vss 1.2
rq_r6c0 sq_r6c0 xr6c0_q 1
vqb_r6c0 sqb_r6c0 vss 0.25
rqb_r6c0 sqb_r6c0 xr6c0_qb 1
vq_r6c1 sq_r6c1 vss 0.25
rq_r6c1 sq_r6c1 xr6c1_q 1
vqb_r6c1 sqb_r6c1 vss 1.2
rqb_r6c1 sqb_r6c1 xr6c1_qb 1
vq_r6c2 sq_r6c2 vss 1.2
rq_r6c2 sq_r6c2 xr6c2_q 1
vqb_r6c2 sqb_r6c2 vss 0.25
rqb_r6c2 sqb_r6c2 xr6c2_qb 1
vq_r6c3 sq_r6c3 vss 0.25
rq_r6c3 sq_r6c3 xr6c3_q 1
vqb_r6c3 sqb_r6c3 vss 1.2
rqb_r6c3 sqb_r6c3 xr6c3_qb 1
vq_r6c4 sq_r6c4 vss 1.2
rq_r6c4 sq_r6c4 xr6c4_q 1
vqb_r6c4 sqb_r6c4 vss 0.25
rqb_r6c4 sqb_r6c4 xr6c4_qb 1
vq_r6c5 sq_r6c5 vss 0.25
rq_r6c5 sq_r6c5 xr6c5_q 1
vqb_r6c5 sqb_r6c5 vss 1.2
rqb_r6c5 sqb_r6c5 xr6c5_qb 1
vq_r6c6 sq_r6c6 vss 1.2
rq_r6c6 sq_r6c6 xr6c6_q 1
vqb_r6c6 sqb_r6c6 vss 0.25
rqb_r6c6 sqb_r6c6 xr6c6_qb 1
vq_r6c7 sq_r6c7 vss 0.25
rq_r6c7 sq_r6c7 xr6c7_q 1
vqb_r6c7 sqb_r6c7 vss 1.2
rqb_r6c7 sqb_r6c7 xr6c7_qb 1
vq_r6c8 sq_r6c8 vss 1.2
rq_r6c8 sq_r6c8 xr6c8_q 1
vqb_r6c8 sqb_r6c8 vss 0.25
rqb_r6c8 sqb_r6c8 xr6c8_qb 1
vq_r6c9 sq_r6c9 vss 0.25
rq_r6c9 sq_r6c9 xr6c9_q 1
vqb_r6c9 sqb_r6c9 vss 1.2
rqb_r6c9 sqb_r6c9 xr6c9_qb 1
vq_r6c10 sq_r6c10 vss 1.2
rq_r6c10 sq_r6c10 xr6c10_q 1
vqb_r6c10 sqb_r6c10 vss 0.25
rqb_r6c10 sqb_r6c10 xr6c10_qb 1
vq_r6c11 sq_r6c11 vss 0.25
rq_r6c11 sq_r6c11 xr6c11_q 1
vqb_r6c11 sqb_r6c11 vss 1.2
rqb_r6c11 sqb_r6c11 xr6c11_qb 1
vq_r6c12 sq_r6c12 vss 1.2
rq_r6c12 sq_r6c12 xr6c12_q 1
vqb_r6c12 sqb_r6c12 vss 0.25
rqb_r6c12 sqb_r6c12 xr6c12_qb 1
vq_r6c13 sq_r6c13 vss 0.25
rq_r6c13 sq_r6c13 xr6c13_q 1
vqb_r6c13 sqb_r6c13 vss 1.2
rqb_r6c13 sqb_r6c13 xr6c13_qb 1
vq_r6c14 sq_r6c14 vss 1.2
rq_r6c14 sq_r6c14 xr6c14_q 1
vqb_r6c14 sqb_r6c14 vss 0.25
rqb_r6c14 sqb_r6c14 xr6c14_qb 1
vq_r6c15 sq_r6c15 vss 0.25
rq_r6c15 sq_r6c15 xr6c15_q 1
vqb_r6c15 sqb_r6c15 vss 1.2
rqb_r6c15 sqb_r6c15 xr6c15_qb 1
vq_r7c0 sq_r7c0 vss 0.25
rq_r7c0 sq_r7c0 xr7c0_q 1
vqb_r7c0 sqb_r7c0 vss 1.2
rqb_r7c0 sqb_r7c0 xr7c0_qb 1
vq_r7c1 sq_r7c1 vss 1.2
rq_r7c1 sq_r7c1 xr7c1_q 1
vqb_r7c1 sqb_r7c1 vss 0.25
rqb_r7c1 sqb_r7c1 xr7c1_qb 1
vq_r7c2 sq_r7c2 vss 0.25
rq_r7c2 sq_r7c2 xr7c2_q 1
vqb_r7c2 sqb_r7c2 vss 1.2
rqb_r7c2 sqb_r7c2 xr7c2_qb 1
vq_r7c3 sq_r7c3 vss 1.2
rq_r7c3 sq_r7c3 xr7c3_q 1
vqb_r7c3 sqb_r7c3 vss 0.25
rqb_r7c3 sqb_r7c3 xr7c3_qb 1
vq_r7c4 sq_r7c4 vss 0.25
rq_r7c4 sq_r7c4 xr7c4_q 1
vqb_r7c4 sqb_r7c4 vss 1.2
rqb_r7c4 sqb_r7c4 xr7c4_qb 1
vq_r7c5 sq_r7c5 vss 1.2
rq_r7c5 sq_r7c5 xr7c5_q 1
vqb_r7c5 sqb_r7c5 vss 0.25
rqb_r7c5 sqb_r7c5 xr7c5_qb 1
vq_r7c6 sq_r7c6 vss 0.25
rq_r7c6 sq_r7c6 xr7c6_q 1
vqb_r7c6 sqb_r7c6 vss 1.2
rqb_r7c6 sqb_r7c6 xr7c6_qb 1
vq_r7c7 sq_r7c7 vss 1.2
rq_r7c7 sq_r7c7 xr7c7_q 1
vqb_r7c7 sqb_r7c7 vss 0.25
rqb_r7c7 sqb_r7c7 xr7c7_qb 1
vq_r7c8 sq_r7c8 vss 0.25
rq_r7c8 sq_r7c8 xr7c8_q 1
vqb_r7c8 sqb_r7c8 vss 1.2
rqb_r7c8 sqb_r7c8 xr7c8_qb 1
vq_r7c9 sq_r7c9 vss 1.2
rq_r7c9 sq_r7c9 xr7c9_q 1
vqb_r7c9 sqb_r7c9 vss 0.25
rqb_r7c9 sqb_r7c9 xr7c9_qb 1
vq_r7c10 sq_r7c10 vss 0.25
rq_r7c10 sq_r7c10 xr7c10_q 1
vqb_r7c10 sqb_r7c10 vss 1.2
rqb_r7c10 sqb_r7c10 xr7c10_qb 1
vq_r7c11 sq_r7c11 vss 1.2
rq_r7c11 sq_r7c11 xr7c11_q 1
vqb_r7c11 sqb_r7c11 vss 0.25
rqb_r7c11 sqb_r7c11 xr7c11_qb 1
vq_r7c12 sq_r7c12 vss 0.25
rq_r7c12 sq_r7c12 xr7c12_q 1
vqb_r7c12 sqb_r7c12 vss 1.2
rqb_r7c12 sqb_r7c12 xr7c12_qb 1
vq_r7c13 sq_r7c13 vss 1.2
rq_r7c13 sq_r7c13 xr7c13_q 1
vqb_r7c13 sqb_r7c13 vss 0.25
rqb_r7c13 sqb_r7c13 xr7c13_qb 1
vq_r7c14 sq_r7c14 vss 0.25
rq_r7c14 sq_r7c14 xr7c14_q 1
vqb_r7c14 sqb_r7c14 vss 1.2
rqb_r7c14 sqb_r7c14 xr7c14_qb 1
vq_r7c15 sq_r7c15 vss 1.2
rq_r7c15 sq_r7c15 xr7c15_q 1
vqb_r7c15 sqb_r7c15 vss 0.25
rqb_r7c15 sqb_r7c15 xr7c15_qb 1
vq_r8c0 sq_r8c0 vss 1.2
rq_r8c0 sq_r8c0 xr8c0_q 1
vqb_r8c0 sqb_r8c0 vss 0.25
rqb_r8c0 sqb_r8c0 xr8c0_qb 1
vq_r8c1 sq_r8c1 vss 0.25
rq_r8c1 sq_r8c1 xr8c1_q 1
vqb_r8c1 sqb_r8c1 vss 1.2
rqb_r8c1 sqb_r8c1 xr8c1_qb 1
vq_r8c2 sq_r8c2 vss 1.2
rq_r8c2 sq_r8c2 xr8c2_q 1
vqb_r8c2 sqb_r8c2 vss 0.25
rqb_r8c2 sqb_r8c2 xr8c2_qb 1
vq_r8c3 sq_r8c3 vss 0.25
rq_r8c3 sq_r8c3 xr8c3_q 1
vqb_r8c3 sqb_r8c3 vss 1.2
rqb_r8c3 sqb_r8c3 xr8c3_qb 1
vq_r8c4 sq_r8c4 vss 1.2
rq_r8c4 sq_r8c4 xr8c4_q 1
vqb_r8c4 sqb_r8c4 vss 0.25
rqb_r8c4 sqb_r8c4 xr8c4_qb 1
vq_r8c5 sq_r8c5 vss 0.25
rq_r8c5 sq_r8c5 xr8c5_q 1
vqb_r8c5 sqb_r8c5 vss 1.2
rqb_r8c5 sqb_r8c5 xr8c5_qb 1
vq_r8c6 sq_r8c6 vss 1.2
rq_r8c6 sq_r8c6 xr8c6_q 1
vqb_r8c6 sqb_r8c6 vss 0.25
rqb_r8c6 sqb_r8c6 xr8c6_qb 1
vq_r8c7 sq_r8c7 vss 0.25
rq_r8c7 sq_r8c7 xr8c7_q 1
vqb_r8c7 sqb_r8c7 vss 1.2
rqb_r8c7 sqb_r8c7 xr8c7_qb 1
vq_r8c8 sq_r8c8 vss 1.2
rq_r8c8 sq_r8c8 xr8c8_q 1
vqb_r8c8 sqb_r8c8 vss 0.25
rqb_r8c8 sqb_r8c8 xr8c8_qb 1
vq_r8c9 sq_r8c9 vss 0.25
rq_r8c9 sq_r8c9 xr8c9_q 1
vqb_r8c9 sqb_r8c9 vss 1.2
rqb_r8c9 sqb_r8c9 xr8c9_qb 1
vq_r8c10 sq_r8c10 vss 1.2
rq_r8c10 sq_r8c10 xr8c10_q 1
vqb_r8c10 sqb_r8c10 vss 0.25
rqb_r8c10 sqb_r8c10 xr8c10_qb 1
vq_r8c11 sq_r8c11 vss 0.25
rq_r8c11 sq_r8c11 xr8c11_q 1
vqb_r8c11 sqb_r8c11 vss 1.2
rqb_r8c11 sqb_r8c11 xr8c11_qb 1
vq_r8c12 sq_r8c12 vss 1.2
rq_r8c12 sq_r8c12 xr8c12_q 1
vqb_r8c12 sqb_r8c12 vss 0.25
rqb_r8c12 sqb_r8c12 xr8c12_qb 1
vq_r8c13 sq_r8c13 vss 0.25
rq_r8c13 sq_r8c13 xr8c13_q 1
vqb_r8c13 sqb_r8c13 vss 1.2
rqb_r8c13 sqb_r8c13 xr8c13_qb 1
vq_r8c14 sq_r8c14 vss 1.2
rq_r8c14 sq_r8c14 xr8c14_q 1
vqb_r8c14 sqb_r8c14 vss 0.25
rqb_r8c14 sqb_r8c14 xr8c14_qb 1
vq_r8c15 sq_r8c15 vss 0.25
rq_r8c15 sq_r8c15 xr8c15_q 1
vqb_r8c15 sqb_r8c15 vss 1.2
rqb_r8c15 sqb_r8c15 xr8c15_qb 1
vq_r9c0 sq_r9c0 vss 0.25
rq_r9c0 sq_r9c0 xr9c0_q 1
vqb_r9c0 sqb_r9c0 vss 1.2
rqb_r9c0 sqb_r9c0 xr9c0_qb 1
vq_r9c1 sq_r9c1 vss 1.2
rq_r9c1 sq_r9c1 xr9c1_q 1
vqb_r9c1 sqb_r9c1 vss 0.25
rqb_r9c1 sqb_r9c1 xr9c1_qb 1
vq_r9c2 sq_r9c2 vss 0.25
rq_r9c2 sq_r9c2 xr9c2_q 1
vqb_r9c2 sqb_r9c2 vss 1.2
rqb_r9c2 sqb_r9c2 xr9c2_qb 1
vq_r9c3 sq_r9c3 vss 1.2
rq_r9c3 sq_r9c3 xr9c3_q 1
vqb_r9c3 sqb_r9c3 vss 0.25
rqb_r9c3 sqb_r9c3 xr9c3_qb 1
vq_r9c4 sq_r9c4 vss 0.25
rq_r9c4 sq_r9c4 xr9c4_q 1
vqb_r9c4 sqb_r9c4 vss 1.2
rqb_r9c4 sqb_r9c4 xr9c4_qb 1
vq_r9c5 sq_r9c5 vss 1.2
rq_r9c5 sq_r9c5 xr9c5_q 1
vqb_r9c5 sqb_r9c5 vss 0.25
rqb_r9c5 sqb_r9c5 xr9c5_qb 1
vq_r9c6 sq_r9c6 vss 0.25
rq_r9c6 sq_r9c6 xr9c6_q 1
vqb_r9c6 sqb_r9c6 vss 1.2
rqb_r9c6 sqb_r9c6 xr9c6_qb 1
vq_r9c7 sq_r9c7 vss 1.2
rq_r9c7 sq_r9c7 xr9c7_q 1
vqb_r9c7 sqb_r9c7 vss 0.25
rqb_r9c7 sqb_r9c7 xr9c7_qb 1
vq_r9c8 sq_r9c8 vss 0.25
rq_r9c8 sq_r9c8 xr9c8_q 1
vqb_r9c8 sqb_r9c8 vss 1.2
rqb_r9c8 sqb_r9c8 xr9c8_qb 1
vq_r9c9 sq_r9c9 vss 1.2
rq_r9c9 sq_r9c9 xr9c9_q 1
vqb_r9c9 sqb_r9c9 vss 0.25
rqb_r9c9 sqb_r9c9 xr9c9_qb 1
vq_r9c10 sq_r9c10 vss 0.25
rq_r9c10 sq_r9c10 xr9c10_q 1
vqb_r9c10 sqb_r9c10 vss 1.2
rqb_r9c10 sqb_r9c10 xr9c10_qb 1
vq_r9c11 sq_r9c11 vss 1.2
rq_r9c11 sq_r9c11 xr9c11_q 1
vqb_r9c11 sqb_r9c11 vss 0.25
rqb_r9c11 sqb_r9c11 xr9c11_qb 1
vq_r9c12 sq_r9c12 vss 0.25
rq_r9c12 sq_r9c12 xr9c12_q 1
vqb_r9c12 sqb_r9c12 vss 1.2
rqb_r9c12 sqb_r9c12 xr9c12_qb 1
vq_r9c13 sq_r9c13 vss 1.2
rq_r9c13 sq_r9c13 xr9c13_q 1
vqb_r9c13 sqb_r9c13 vss 0.25
rqb_r9c13 sqb_r9c13 xr9c13_qb 1
vq_r9c14 sq_r9c14 vss 0.25
rq_r9c14 sq_r9c14 xr9c14_q 1
vqb_r9c14 sqb_r9c14 vss 1.2
rqb_r9c14 sqb_r9c14 xr9c14_qb 1
vq_r9c15 sq_r9c15 vss 1.2
rq_r9c15 sq_r9c15 xr9c15_q 1
vqb_r9c15 sqb_r9c15 vss 0.25
rqb_r9c15 sqb_r9c15 xr9c15_qb 1
vq_r10c0 sq_r10c0 vss 0.3
rq_r10c0 sq_r10c0 xr10c0_q 1
vqb_r10c0 sqb_r10c0 vss 0.25
rqb_r10c0 sqb_r10c0 xr10c0_qb 1
vq_r10c1 sq_r10c1 vss 0.25
rq_r10c1 sq_r10c1 xr10c1_q 1
vqb_r10c1 sqb_r10c1 vss 1.2
rqb_r10c1 sqb_r10c1 xr10c1_qb 1
vq_r10c2 sq_r10c2 vss 1.2
rq_r10c2 sq_r10c2 xr10c2_q 1
vqb_r10c2 sqb_r10c2 vss 0.25
rqb_r10c2 sqb_r10c2 xr10c2_qb 1
vq_r10c3 sq_r10c3 vss 0.25
rq_r10c3 sq_r10c3 xr10c3_q 1
vqb_r10c3 sqb_r10c3 vss 1.2
rqb_r10c3 sqb_r10c3 xr10c3_qb 1
vq_r10c4 sq_r10c4 vss 1.2
rq_r10c4 sq_r10c4 xr10c4_q 1
vqb_r10c4 sqb_r10c4 vss 0.25
rqb_r10c4 sqb_r10c4 xr10c4_qb 1
vq_r10c5 sq_r10c5 vss 0.25
rq_r10c5 sq_r10c5 xr10c5_q 1
vqb_r10c5 sqb_r10c5 vss 1.2
rqb_r10c5 sqb_r10c5 xr10c5_qb 1
vq_r10c6 sq_r10c6 vss 1.2
rq_r10c6 sq_r10c6 xr10c6_q 1
vqb_r10c6 sqb_r10c6 vss 0.25
rqb_r10c6 sqb_r10c6 xr10c6_qb 1
vq_r10c7 sq_r10c7 vss 0.25
rq_r10c7 sq_r10c7 xr10c7_q 1
vqb_r10c7 sqb_r10c7 vss 1.2
rqb_r10c7 sqb_r10c7 xr10c7_qb 1
vq_r10c8 sq_r10c8 vss 1.2
rq_r10c8 sq_r10c8 xr10c8_q 1
vqb_r10c8 sqb_r10c8 vss 0.25
rqb_r10c8 sqb_r10c8 xr10c8_qb 1
vq_r10c9 sq_r10c9 vss 0.25
rq_r10c9 sq_r10c9 xr10c9_q 1
vqb_r10c9 sqb_r10c9 vss 1.2
rqb_r10c9 sqb_r10c9 xr10c9_qb 1
vq_r10c10 sq_r10c10 vss 1.2
rq_r10c10 sq_r10c10 xr10c10_q 1
vqb_r10c10 sqb_r10c10 vss 0.25
rqb_r10c10 sqb_r10c10 xr10c10_qb 1
vq_r10c11 sq_r10c11 vss 0.25
rq_r10c11 sq_r10c11 xr10c11_q 1
vqb_r10c11 sqb_r10c11 vss 1.2
rqb_r10c11 sqb_r10c11 xr10c11_qb 1
vq_r10c12 sq_r10c12 vss 1.2
rq_r10c12 sq_r10c12 xr10c12_q 1
vqb_r10c12 sqb_r10c12 vss 0.25
rqb_r10c12 sqb_r10c12 xr10c12_qb 1
vq_r10c13 sq_r10c13 vss 0.25
rq_r10c13 sq_r10c13 xr10c13_q 1
vqb_r10c13 sqb_r10c13 vss 1.2
rqb_r10c13 sqb_r10c13 xr10c13_qb 1
vq_r10c14 sq_r10c14 vss 1.2
rq_r10c14 sq_r10c14 xr10c14_q 1
vqb_r10c14 sqb_r10c14 vss 0.25
rqb_r10c14 sqb_r10c14 xr10c14_qb 1
vq_r10c15 sq_r10c15 vss 0.25
rq_r10c15 sq_r10c15 xr10c15_q 1
vqb_r10c15 sqb_r10c15 vss 1.2
rqb_r10c15 sqb_r10c15 xr10c15_qb 1
vq_r11c0 sq_r11c0 vss 0.25
rq_r11c0 sq_r11c0 xr11c0_q 1
vqb_r11c0 sqb_r11c0 vss 1.2
rqb_r11c0 sqb_r11c0 xr11c0_qb 1
vq_r11c1 sq_r11c1 vss 1.2
rq_r11c1 sq_r11c1 xr11c1_q 1
vqb_r11c1 sqb_r11c1 vss 0.25
rqb_r11c1 sqb_r11c1 xr11c1_qb 1
vq_r11c2 sq_r11c2 vss 0.25
rq_r11c2 sq_r11c2 xr11c2_q 1
vqb_r11c2 sqb_r11c2 vss 1.2
rqb_r11c2 sqb_r11c2 xr11c2_qb 1
vq_r11c3 sq_r11c3 vss 1.2
rq_r11c3 sq_r11c3 xr11c3_q 1
vqb_r11c3 sqb_r11c3 vss 0.25
rqb_r11c3 sqb_r11c3 xr11c3_qb 1
vq_r11c4 sq_r11c4 vss 0.25
rq_r11c4 sq_r11c4 xr11c4_q 1
vqb_r11c4 sqb_r11c4 vss 1.2
rqb_r11c4 sqb_r11c4 xr11c4_qb 1
vq_r11c5 sq_r11c5 vss 1.2
rq_r11c5 sq_r11c5 xr11c5_q 1
vqb_r11c5 sqb_r11c5 vss 0.25
rqb_r11c5 sqb_r11c5 xr11c5_qb 1
vq_r11c6 sq_r11c6 vss 0.25
rq_r11c6 sq_r11c6 xr11c6_q 1
vqb_r11c6 sqb_r11c6 vss 1.2
rqb_r11c6 sqb_r11c6 xr11c6_qb 1
vq_r11c7 sq_r11c7 vss 1.2
rq_r11c7 sq_r11c7 xr11c7_q 1
vqb_r11c7 sqb_r11c7 vss 0.25
rqb_r11c7 sqb_r11c7 xr11c7_qb 1
vq_r11c8 sq_r11c8 vss 0.25
rq_r11c8 sq_r11c8 xr11c8_q 1
vqb_r11c8 sqb_r11c8 vss 1.2
rqb_r11c8 sqb_r11c8 xr11c8_qb 1
vq_r11c9 sq_r11c9 vss 1.2
rq_r11c9 sq_r11c9 xr11c9_q 1
vqb_r11c9 sqb_r11c9 vss 0.25
rqb_r11c9 sqb_r11c9 xr11c9_qb 1
vq_r11c10 sq_r11c10 vss 0.25
rq_r11c10 sq_r11c10 xr11c10_q 1
vqb_r11c10 sqb_r11c10 vss 1.2
rqb_r11c10 sqb_r11c10 xr11c10_qb 1
vq_r11c11 sq_r11c11 vss 1.2
rq_r11c11 sq_r11c11 xr11c11_q 1
vqb_r11c11 sqb_r11c11 vss 0.25
rqb_r11c11 sqb_r11c11 xr11c11_qb 1
vq_r11c12 sq_r11c12 vss 0.25
rq_r11c12 sq_r11c12 xr11c12_q 1
vqb_r11c12 sqb_r11c12 vss 1.2
rqb_r11c12 sqb_r11c12 xr11c12_qb 1
vq_r11c13 sq_r11c13 vss 1.2
rq_r11c13 sq_r11c13 xr11c13_q 1
vqb_r11c13 sqb_r11c13 vss 0.25
rqb_r11c13 sqb_r11c13 xr11c13_qb 1
vq_r11c14 sq_r11c14 vss 0.25
rq_r11c14 sq_r11c14 xr11c14_q 1
vqb_r11c14 sqb_r11c14 vss 1.2
rqb_r11c14 sqb_r11c14 xr11c14_qb 1
vq_r11c15 sq_r11c15 vss 1.2
rq_r11c15 sq_r11c15 xr11c15_q 1
vqb_r11c15 sqb_r11c15 vss 0.25
rqb_r11c15 sqb_r11c15 xr11c15_qb 1
vq_r12c0 sq_r12c0 vss 1.2
rq_r12c0 sq_r12c0 xr12c0_q 1
vqb_r12c0 sqb_r12c0 vss 0.25
rqb_r12c0 sqb_r12c0 xr12c0_qb 1
vq_r12c1 sq_r12c1 vss 0.25
rq_r12c1 sq_r12c1 xr12c1_q 1
vqb_r12c1 sqb_r12c1 vss 1.2
rqb_r12c1 sqb_r12c1 xr12c1_qb 1
vq_r12c2 sq_r12c2 vss 1.2
rq_r12c2 sq_r12c2 xr12c2_q 1
vqb_r12c2 sqb_r12c2 vss 0.25
rqb_r12c2 sqb_r12c2 xr12c2_qb 1
vq_r12c3 sq_r12c3 vss 0.25
rq_r12c3 sq_r12c3 xr12c3_q 1
vqb_r12c3 sqb_r12c3 vss 1.2
rqb_r12c3 sqb_r12c3 xr12c3_qb 1
vq_r12c4 sq_r12c4 vss 1.2
rq_r12c4 sq_r12c4 xr12c4_q 1
vqb_r12c4 sqb_r12c4 vss 0.25
rqb_r12c4 sqb_r12c4 xr12c4_qb 1
vq_r12c5 sq_r12c5 vss 0.25
rq_r12c5 sq_r12c5 xr12c5_q 1
vqb_r12c5 sqb_r12c5 vss 1.2
rqb_r12c5 sqb_r12c5 xr12c5_qb 1
vq_r12c6 sq_r12c6 vss 1.2
rq_r12c6 sq_r12c6 xr12c6_q 1
vqb_r12c6 sqb_r12c6 vss 0.25
rqb_r12c6 sqb_r12c6 xr12c6_qb 1
vq_r12c7 sq_r12c7 vss 0.25
rq_r12c7 sq_r12c7 xr12c7_q 1
vqb_r12c7 sqb_r12c7 vss 1.2
rqb_r12c7 sqb_r12c7 xr12c7_qb 1
vq_r12c8 sq_r12c8 vss 1.2
rq_r12c8 sq_r12c8 xr12c8_q 1
vqb_r12c8 sqb_r12c8 vss 0.25
rqb_r12c8 sqb_r12c8 xr12c8_qb 1
vq_r12c9 sq_r12c9 vss 0.25
rq_r12c9 sq_r12c9 xr12c9_q 1
vqb_r12c9 sqb_r12c9 vss 1.2
rqb_r12c9 sqb_r12c9 xr12c9_qb 1
vq_r12c10 sq_r12c10 vss 1.2
rq_r12c10 sq_r12c10 xr12c10_q 1
vqb_r12c10 sqb_r12c10 vss 0.25
rqb_r12c10 sqb_r12c10 xr12c10_qb 1
vq_r12c11 sq_r12c11 vss 0.25
rq_r12c11 sq_r12c11 xr12c11_q 1
vqb_r12c11 sqb_r12c11 vss 1.2
rqb_r12c11 sqb_r12c11 xr12c11_qb 1
vq_r12c12 sq_r12c12 vss 1.2
rq_r12c12 sq_r12c12 xr12c12_q 1
vqb_r12c12 sqb_r12c12 vss 0.25
rqb_r12c12 sqb_r12c12 xr12c12_qb 1
vq_r12c13 sq_r12c13 vss 0.25
rq_r12c13 sq_r12c13 xr12c13_q 1
vqb_r12c13 sqb_r12c13 vss 1.2
rqb_r12c13 sqb_r12c13 xr12c13_qb 1
vq_r12c14 sq_r12c14 vss 1.2
rq_r12c14 sq_r12c14 xr12c14_q 1
vqb_r12c14 sqb_r12c14 vss 0.25
rqb_r12c14 sqb_r12c14 xr12c14_qb 1
vq_r12c15 sq_r12c15 vss 0.25
rq_r12c15 sq_r12c15 xr12c15_q 1
vqb_r12c15 sqb_r12c15 vss 1.2
rqb_r12c15 sqb_r12c15 xr12c15_qb 1
vq_r13c0 sq_r13c0 vss 0.25
rq_r13c0 sq_r13c0 xr13c0_q 1
vqb_r13c0 sqb_r13c0 vss 1.2
rqb_r13c0 sqb_r13c0 xr13c0_qb 1
vq_r13c1 sq_r13c1 vss 1.2
rq_r13c1 sq_r13c1 xr13c1_q 1
vqb_r13c1 sqb_r13c1 vss 0.25
rqb_r13c1 sqb_r13c1 xr13c1_qb 1
vq_r13c2 sq_r13c2 vss 0.25
rq_r13c2 sq_r13c2 xr13c2_q 1
vqb_r13c2 sqb_r13c2 vss 1.2
rqb_r13c2 sqb_r13c2 xr13c2_qb 1
vq_r13c3 sq_r13c3 vss 1.2
rq_r13c3 sq_r13c3 xr13c3_q 1
vqb_r13c3 sqb_r13c3 vss 0.25
rqb_r13c3 sqb_r13c3 xr13c3_qb 1
vq_r13c4 sq_r13c4 vss 0.25
rq_r13c4 sq_r13c4 xr13c4_q 1
vqb_r13c4 sqb_r13c4 vss 1.2
rqb_r13c4 sqb_r13c4 xr13c4_qb 1
vq_r13c5 sq_r13c5 vss 1.2
rq_r13c5 sq_r13c5 xr13c5_q 1
vqb_r13c5 sqb_r13c5 vss 0.25
rqb_r13c5 sqb_r13c5 xr13c5_qb 1
vq_r13c6 sq_r13c6 vss 0.25
rq_r13c6 sq_r13c6 xr13c6_q 1
vqb_r13c6 sqb_r13c6 vss 1.2
rqb_r13c6 sqb_r13c6 xr13c6_qb 1
vq_r13c7 sq_r13c7 vss 1.2
rq_r13c7 sq_r13c7 xr13c7_q 1
vqb_r13c7 sqb_r13c7 vss 0.25
rqb_r13c7 sqb_r13c7 xr13c7_qb 1
vq_r13c8 sq_r13c8 vss 0.25
rq_r13c8 sq_r13c8 xr13c8_q 1
vqb_r13c8 sqb_r13c8 vss 1.2
rqb_r13c8 sqb_r13c8 xr13c8_qb 1
vq_r13c9 sq_r13c9 vss 1.2
rq_r13c9 sq_r13c9 xr13c9_q 1
vqb_r13c9 sqb_r13c9 vss 0.25
rqb_r13c9 sqb_r13c9 xr13c9_qb 1
vq_r13c10 sq_r13c10 vss 0.25
rq_r13c10 sq_r13c10 xr13c10_q 1
vqb_r13c10 sqb_r13c10 vss 1.2
rqb_r13c10 sqb_r13c10 xr13c10_qb 1
vq_r13c11 sq_r13c11 vss 1.2
rq_r13c11 sq_r13c11 xr13c11_q 1
vqb_r13c11 sqb_r13c11 vss 0.25
rqb_r13c11 sqb_r13c11 xr13c11_qb 1
vq_r13c12 sq_r13c12 vss 0.25
rq_r13c12 sq_r13c12 xr13c12_q 1
vqb_r13c12 sqb_r13c12 vss 1.2
rqb_r13c12 sqb_r13c12 xr13c12_qb 1
vq_r13c13 sq_r13c13 vss 1.2
rq_r13c13 sq_r13c13 xr13c13_q 1
vqb_r13c13 sqb_r13c13 vss 0.25
rqb_r13c13 sqb_r13c13 xr13c13_qb 1
vq_r13c14 sq_r13c14 vss 0.25
rq_r13c14 sq_r13c14 xr13c14_q 1
vqb_r13c14 sqb_r13c14 vss 1.2
rqb_r13c14 sqb_r13c14 xr13c14_qb 1
vq_r13c15 sq_r13c15 vss 1.2
rq_r13c15 sq_r13c15 xr13c15_q 1
vqb_r13c15 sqb_r13c15 vss 0.25
rqb_r13c15 sqb_r13c15 xr13c15_qb 1
vq_r14c0 sq_r14c0 vss 1.2
rq_r14c0 sq_r14c0 xr14c0_q 1
vqb_r14c0 sqb_r14c0 vss 0.25
rqb_r14c0 sqb_r14c0 xr14c0_qb 1
vq_r14c1 sq_r14c1 vss 0.25
rq_r14c1 sq_r14c1 xr14c1_q 1
vqb_r14c1 sqb_r14c1 vss 1.2
rqb_r14c1 sqb_r14c1 xr14c1_qb 1
vq_r14c2 sq_r14c2 vss 1.2
rq_r14c2 sq_r14c2 xr14c2_q 1
vqb_r14c2 sqb_r14c2 vss 0.25
rqb_r14c2 sqb_r14c2 xr14c2_qb 1
vq_r14c3 sq_r14c3 vss 0.25
rq_r14c3 sq_r14c3 xr14c3_q 1
vqb_r14c3 sqb_r14c3 vss 1.2
rqb_r14c3 sqb_r14c3 xr14c3_qb 1
vq_r14c4 sq_r14c4 vss 1.2
rq_r14c4 sq_r14c4 xr14c4_q 1
vqb_r14c4 sqb_r14c4 vss 0.25
rqb_r14c4 sqb_r14c4 xr14c4_qb 1
vq_r14c5 sq_r14c5 vss 0.25
rq_r14c5 sq_r14c5 xr14c5_q 1
vqb_r14c5 sqb_r14c5 vss 1.2
rqb_r14c5 sqb_r14c5 xr14c5_qb 1
vq_r14c6 sq_r14c6 vss 1.2
rq_r14c6 sq_r14c6 xr14c6_q 1
vqb_r14c6 sqb_r14c6 vss 0.25
rqb_r14c6 sqb_r14c6 xr14c6_qb 1
vq_r14c7 sq_r14c7 vss 0.25
rq_r14c7 sq_r14c7 xr14c7_q 1
vqb_r14c7 sqb_r14c7 vss 1.2
rqb_r14c7 sqb_r14c7 xr14c7_qb 1
vq_r14c8 sq_r14c8 vss 1.2
rq_r14c8 sq_r14c8 xr14c8_q 1
vqb_r14c8 sqb_r14c8 vss 0.25
rqb_r14c8 sqb_r14c8 xr14c8_qb 1
vq_r14c9 sq_r14c9 vss 0.25
rq_r14c9 sq_r14c9 xr14c9_q 1
vqb_r14c9 sqb_r14c9 vss 1.2
rqb_r14c9 sqb_r14c9 xr14c9_qb 1
vq_r14c10 sq_r14c10 vss 1.2
rq_r14c10 sq_r14c10 xr14c10_q 1
vqb_r14c10 sqb_r14c10 vss 0.25
rqb_r14c10 sqb_r14c10 xr14c10_qb 1
vq_r14c11 sq_r14c11 vss 0.25
rq_r14c11 sq_r14c11 xr14c11_q 1
vqb_r14c11 sqb_r14c11 vss 1.2
rqb_r14c11 sqb_r14c11 xr14c11_qb 1
vq_r14c12 sq_r14c12 vss 1.2
rq_r14c12 sq_r14c12 xr14c12_q 1
vqb_r14c12 sqb_r14c12 vss 0.25
rqb_r14c12 sqb_r14c12 xr14c12_qb 1
vq_r14c13 sq_r14c13 vss 0.25
rq_r14c13 sq_r14c13 xr14c13_q 1
vqb_r14c13 sqb_r14c13 vss 1.2
rqb_r14c13 sqb_r14c13 xr14c13_qb 1
vq_r14c14 sq_r14c14 vss 1.2
rq_r14c14 sq_r14c14 xr14c14_q 1
vqb_r14c14 sqb_r14c14 vss 0.25
rqb_r14c14 sqb_r14c14 xr14c14_qb 1
vq_r14c15 sq_r14c15 vss 0.25
rq_r14c15 sq_r14c15 xr14c15_q 1
vqb_r14c15 sqb_r14c15 vss 1.2
rqb_r14c15 sqb_r14c15 xr14c15_qb 1
vq_r15c0 sq_r15c0 vss 0.25
rq_r15c0 sq_r15c0 xr15c0_q 1
vqb_r15c0 sqb_r15c0 vss 1.2
rqb_r15c0 sqb_r15c0 xr15c0_qb 1
vq_r15c1 sq_r15c1 vss 1.2
rq_r15c1 sq_r15c1 xr15c1_q 1
vqb_r15c1 sqb_r15c1 vss 0.25
rqb_r15c1 sqb_r15c1 xr15c1_qb 1
vq_r15c2 sq_r15c2 vss 0.25
rq_r15c2 sq_r15c2 xr15c2_q 1
vqb_r15c2 sqb_r15c2 vss 1.2
rqb_r15c2 sqb_r15c2 xr15c2_qb 1
vq_r15c3 sq_r15c3 vss 1.2
rq_r15c3 sq_r15c3 xr15c3_q 1
vqb_r15c3 sqb_r15c3 vss 0.25
rqb_r15c3 sqb_r15c3 xr15c3_qb 1
vq_r15c4 sq_r15c4 vss 0.25
rq_r15c4 sq_r15c4 xr15c4_q 1
vqb_r15c4 sqb_r15c4 vss 1.2
rqb_r15c4 sqb_r15c4 xr15c4_qb 1
vq_r15c5 sq_r15c5 vss 1.2
rq_r15c5 sq_r15c5 xr15c5_q 1
vqb_r15c5 sqb_r15c5 vss 0.25
rqb_r15c5 sqb_r15c5 xr15c5_qb 1
vq_r15c6 sq_r15c6 vss 0.25
rq_r15c6 sq_r15c6 xr15c6_q 1
vqb_r15c6 sqb_r15c6 vss 1.2
rqb_r15c6 sqb_r15c6 xr15c6_qb 1
vq_r15c7 sq_r15c7 vss 1.2
rq_r15c7 sq_r15c7 xr15c7_q 1
vqb_r15c7 sqb_r15c7 vss 0.25
rqb_r15c7 sqb_r15c7 xr15c7_qb 1
vq_r15c8 sq_r15c8 vss 0.25
rq_r15c8 sq_r15c8 xr15c8_q 1
vqb_r15c8 sqb_r15c8 vss 1.2
rqb_r15c8 sqb_r15c8 xr15c8_qb 1
vq_r15c9 sq_r15c9 vss 1.2
rq_r15c9 sq_r15c9 xr15c9_q 1
vqb_r15c9 sqb_r15c9 vss 0.25
rqb_r15c9 sqb_r15c9 xr15c9_qb 1
vq_r15c10 sq_r15c10 vss 0.25
rq_r15c10 sq_r15c10 xr15c10_q 1
vqb_r15c10 sqb_r15c10 vss 1.2
rqb_r15c10 sqb_r15c10 xr15c10_qb 1
vq_r15c11 sq_r15c11 vss 1.2
rq_r15c11 sq_r15c11 xr15c11_q 1
vqb_r15c11 sqb_r15c11 vss 0.25
rqb_r15c11 sqb_r15c11 xr15c11_qb 1
vq_r15c12 sq_r15c12 vss 0.25
rq_r15c12 sq_r15c12 xr15c12_q 1
vqb_r15c12 sqb_r15c12 vss 1.2
rqb_r15c12 sqb_r15c12 xr15c12_qb 1
vq_r15c13 sq_r15c13 vss 1.2
rq_r15c13 sq_r15c13 xr15c13_q 1
vqb_r15c13 sqb_r15c13 vss 0.25
rqb_r15c13 sqb_r15c13 xr15c13_qb 1
vq_r15c14 sq_r15c14 vss 0.25
rq_r15c14 sq_r15c14 xr15c14_q 1
vqb_r15c14 sqb_r15c14 vss 1.2
rqb_r15c14 sqb_r15c14 xr15c14_qb 1
vq_r15c15 sq_r15c15 vss 1.2
rq_r15c15 sq_r15c15 xr15c15_q 1
vqb_r15c15 sqb_r15c15 vss 0.25
rqb_r15c15 sqb_r15c15 xr15c15_qb 1
.ends

