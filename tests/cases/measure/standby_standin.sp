* The macro holds the checkerboard of the deck (a 1 where row and column add up to an even number)
* with three storage nodes on the wrong side: r5c7 has flipped and q of r10c0 sits at 0.3 V. The supply draws
* 10 uA until 1.9 us and 0.5 uA from 1.901 us, of which 300 nA is the array's switch and 40 nA the
* sleep switch, so an averaging window that starts early reads high.

.subckt puf_macro aclk rd wr dis hdr_on sleep row0 row1 row2 row3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss

* PIN TERMINATIONS
rt_aclk aclk vss 1g
rt_rd rd vss 1g
rt_wr wr vss 1g
rt_dis dis vss 1g
rt_hdr_on hdr_on vss 1g
rt_sleep sleep vss 1g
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
vq_r0c0 q_r0c0 vss 1.2
vqb_r0c0 qb_r0c0 vss 0.25
xr0c0 q_r0c0 qb_r0c0 standin_cell
vq_r0c1 q_r0c1 vss 0.25
vqb_r0c1 qb_r0c1 vss 1.2
xr0c1 q_r0c1 qb_r0c1 standin_cell
vq_r0c2 q_r0c2 vss 1.2
vqb_r0c2 qb_r0c2 vss 0.25
xr0c2 q_r0c2 qb_r0c2 standin_cell
vq_r0c3 q_r0c3 vss 0.25
vqb_r0c3 qb_r0c3 vss 1.2
xr0c3 q_r0c3 qb_r0c3 standin_cell
vq_r0c4 q_r0c4 vss 1.2
vqb_r0c4 qb_r0c4 vss 0.25
xr0c4 q_r0c4 qb_r0c4 standin_cell
vq_r0c5 q_r0c5 vss 0.25
vqb_r0c5 qb_r0c5 vss 1.2
xr0c5 q_r0c5 qb_r0c5 standin_cell
vq_r0c6 q_r0c6 vss 1.2
vqb_r0c6 qb_r0c6 vss 0.25
xr0c6 q_r0c6 qb_r0c6 standin_cell
vq_r0c7 q_r0c7 vss 0.25
vqb_r0c7 qb_r0c7 vss 1.2
xr0c7 q_r0c7 qb_r0c7 standin_cell
vq_r0c8 q_r0c8 vss 1.2
vqb_r0c8 qb_r0c8 vss 0.25
xr0c8 q_r0c8 qb_r0c8 standin_cell
vq_r0c9 q_r0c9 vss 0.25
vqb_r0c9 qb_r0c9 vss 1.2
xr0c9 q_r0c9 qb_r0c9 standin_cell
vq_r0c10 q_r0c10 vss 1.2
vqb_r0c10 qb_r0c10 vss 0.25
xr0c10 q_r0c10 qb_r0c10 standin_cell
vq_r0c11 q_r0c11 vss 0.25
vqb_r0c11 qb_r0c11 vss 1.2
xr0c11 q_r0c11 qb_r0c11 standin_cell
vq_r0c12 q_r0c12 vss 1.2
vqb_r0c12 qb_r0c12 vss 0.25
xr0c12 q_r0c12 qb_r0c12 standin_cell
vq_r0c13 q_r0c13 vss 0.25
vqb_r0c13 qb_r0c13 vss 1.2
xr0c13 q_r0c13 qb_r0c13 standin_cell
vq_r0c14 q_r0c14 vss 1.2
vqb_r0c14 qb_r0c14 vss 0.25
xr0c14 q_r0c14 qb_r0c14 standin_cell
vq_r0c15 q_r0c15 vss 0.25
vqb_r0c15 qb_r0c15 vss 1.2
xr0c15 q_r0c15 qb_r0c15 standin_cell
vq_r1c0 q_r1c0 vss 0.25
vqb_r1c0 qb_r1c0 vss 1.2
xr1c0 q_r1c0 qb_r1c0 standin_cell
vq_r1c1 q_r1c1 vss 1.2
vqb_r1c1 qb_r1c1 vss 0.25
xr1c1 q_r1c1 qb_r1c1 standin_cell
vq_r1c2 q_r1c2 vss 0.25
vqb_r1c2 qb_r1c2 vss 1.2
xr1c2 q_r1c2 qb_r1c2 standin_cell
vq_r1c3 q_r1c3 vss 1.2
vqb_r1c3 qb_r1c3 vss 0.25
xr1c3 q_r1c3 qb_r1c3 standin_cell
vq_r1c4 q_r1c4 vss 0.25
vqb_r1c4 qb_r1c4 vss 1.2
xr1c4 q_r1c4 qb_r1c4 standin_cell
vq_r1c5 q_r1c5 vss 1.2
vqb_r1c5 qb_r1c5 vss 0.25
xr1c5 q_r1c5 qb_r1c5 standin_cell
vq_r1c6 q_r1c6 vss 0.25
vqb_r1c6 qb_r1c6 vss 1.2
xr1c6 q_r1c6 qb_r1c6 standin_cell
vq_r1c7 q_r1c7 vss 1.2
vqb_r1c7 qb_r1c7 vss 0.25
xr1c7 q_r1c7 qb_r1c7 standin_cell
vq_r1c8 q_r1c8 vss 0.25
vqb_r1c8 qb_r1c8 vss 1.2
xr1c8 q_r1c8 qb_r1c8 standin_cell
vq_r1c9 q_r1c9 vss 1.2
vqb_r1c9 qb_r1c9 vss 0.25
xr1c9 q_r1c9 qb_r1c9 standin_cell
vq_r1c10 q_r1c10 vss 0.25
vqb_r1c10 qb_r1c10 vss 1.2
xr1c10 q_r1c10 qb_r1c10 standin_cell
vq_r1c11 q_r1c11 vss 1.2
vqb_r1c11 qb_r1c11 vss 0.25
xr1c11 q_r1c11 qb_r1c11 standin_cell
vq_r1c12 q_r1c12 vss 0.25
vqb_r1c12 qb_r1c12 vss 1.2
xr1c12 q_r1c12 qb_r1c12 standin_cell
vq_r1c13 q_r1c13 vss 1.2
vqb_r1c13 qb_r1c13 vss 0.25
xr1c13 q_r1c13 qb_r1c13 standin_cell
vq_r1c14 q_r1c14 vss 0.25
vqb_r1c14 qb_r1c14 vss 1.2
xr1c14 q_r1c14 qb_r1c14 standin_cell
vq_r1c15 q_r1c15 vss 1.2
vqb_r1c15 qb_r1c15 vss 0.25
xr1c15 q_r1c15 qb_r1c15 standin_cell
vq_r2c0 q_r2c0 vss 1.2
vqb_r2c0 qb_r2c0 vss 0.25
xr2c0 q_r2c0 qb_r2c0 standin_cell
vq_r2c1 q_r2c1 vss 0.25
vqb_r2c1 qb_r2c1 vss 1.2
xr2c1 q_r2c1 qb_r2c1 standin_cell
vq_r2c2 q_r2c2 vss 1.2
vqb_r2c2 qb_r2c2 vss 0.25
xr2c2 q_r2c2 qb_r2c2 standin_cell
vq_r2c3 q_r2c3 vss 0.25
vqb_r2c3 qb_r2c3 vss 1.2
xr2c3 q_r2c3 qb_r2c3 standin_cell
vq_r2c4 q_r2c4 vss 1.2
vqb_r2c4 qb_r2c4 vss 0.25
xr2c4 q_r2c4 qb_r2c4 standin_cell
vq_r2c5 q_r2c5 vss 0.25
vqb_r2c5 qb_r2c5 vss 1.2
xr2c5 q_r2c5 qb_r2c5 standin_cell
vq_r2c6 q_r2c6 vss 1.2
vqb_r2c6 qb_r2c6 vss 0.25
xr2c6 q_r2c6 qb_r2c6 standin_cell
vq_r2c7 q_r2c7 vss 0.25
vqb_r2c7 qb_r2c7 vss 1.2
xr2c7 q_r2c7 qb_r2c7 standin_cell
vq_r2c8 q_r2c8 vss 1.2
vqb_r2c8 qb_r2c8 vss 0.25
xr2c8 q_r2c8 qb_r2c8 standin_cell
vq_r2c9 q_r2c9 vss 0.25
vqb_r2c9 qb_r2c9 vss 1.2
xr2c9 q_r2c9 qb_r2c9 standin_cell
vq_r2c10 q_r2c10 vss 1.2
vqb_r2c10 qb_r2c10 vss 0.25
xr2c10 q_r2c10 qb_r2c10 standin_cell
vq_r2c11 q_r2c11 vss 0.25
vqb_r2c11 qb_r2c11 vss 1.2
xr2c11 q_r2c11 qb_r2c11 standin_cell
vq_r2c12 q_r2c12 vss 1.2
vqb_r2c12 qb_r2c12 vss 0.25
xr2c12 q_r2c12 qb_r2c12 standin_cell
vq_r2c13 q_r2c13 vss 0.25
vqb_r2c13 qb_r2c13 vss 1.2
xr2c13 q_r2c13 qb_r2c13 standin_cell
vq_r2c14 q_r2c14 vss 1.2
vqb_r2c14 qb_r2c14 vss 0.25
xr2c14 q_r2c14 qb_r2c14 standin_cell
vq_r2c15 q_r2c15 vss 0.25
vqb_r2c15 qb_r2c15 vss 1.2
xr2c15 q_r2c15 qb_r2c15 standin_cell
vq_r3c0 q_r3c0 vss 0.25
vqb_r3c0 qb_r3c0 vss 1.2
xr3c0 q_r3c0 qb_r3c0 standin_cell
vq_r3c1 q_r3c1 vss 1.2
vqb_r3c1 qb_r3c1 vss 0.25
xr3c1 q_r3c1 qb_r3c1 standin_cell
vq_r3c2 q_r3c2 vss 0.25
vqb_r3c2 qb_r3c2 vss 1.2
xr3c2 q_r3c2 qb_r3c2 standin_cell
vq_r3c3 q_r3c3 vss 1.2
vqb_r3c3 qb_r3c3 vss 0.25
xr3c3 q_r3c3 qb_r3c3 standin_cell
vq_r3c4 q_r3c4 vss 0.25
vqb_r3c4 qb_r3c4 vss 1.2
xr3c4 q_r3c4 qb_r3c4 standin_cell
vq_r3c5 q_r3c5 vss 1.2
vqb_r3c5 qb_r3c5 vss 0.25
xr3c5 q_r3c5 qb_r3c5 standin_cell
vq_r3c6 q_r3c6 vss 0.25
vqb_r3c6 qb_r3c6 vss 1.2
xr3c6 q_r3c6 qb_r3c6 standin_cell
vq_r3c7 q_r3c7 vss 1.2
vqb_r3c7 qb_r3c7 vss 0.25
xr3c7 q_r3c7 qb_r3c7 standin_cell
vq_r3c8 q_r3c8 vss 0.25
vqb_r3c8 qb_r3c8 vss 1.2
xr3c8 q_r3c8 qb_r3c8 standin_cell
vq_r3c9 q_r3c9 vss 1.2
vqb_r3c9 qb_r3c9 vss 0.25
xr3c9 q_r3c9 qb_r3c9 standin_cell
vq_r3c10 q_r3c10 vss 0.25
vqb_r3c10 qb_r3c10 vss 1.2
xr3c10 q_r3c10 qb_r3c10 standin_cell
vq_r3c11 q_r3c11 vss 1.2
vqb_r3c11 qb_r3c11 vss 0.25
xr3c11 q_r3c11 qb_r3c11 standin_cell
vq_r3c12 q_r3c12 vss 0.25
vqb_r3c12 qb_r3c12 vss 1.2
xr3c12 q_r3c12 qb_r3c12 standin_cell
vq_r3c13 q_r3c13 vss 1.2
vqb_r3c13 qb_r3c13 vss 0.25
xr3c13 q_r3c13 qb_r3c13 standin_cell
vq_r3c14 q_r3c14 vss 0.25
vqb_r3c14 qb_r3c14 vss 1.2
xr3c14 q_r3c14 qb_r3c14 standin_cell
vq_r3c15 q_r3c15 vss 1.2
vqb_r3c15 qb_r3c15 vss 0.25
xr3c15 q_r3c15 qb_r3c15 standin_cell
vq_r4c0 q_r4c0 vss 1.2
vqb_r4c0 qb_r4c0 vss 0.25
xr4c0 q_r4c0 qb_r4c0 standin_cell
vq_r4c1 q_r4c1 vss 0.25
vqb_r4c1 qb_r4c1 vss 1.2
xr4c1 q_r4c1 qb_r4c1 standin_cell
vq_r4c2 q_r4c2 vss 1.2
vqb_r4c2 qb_r4c2 vss 0.25
xr4c2 q_r4c2 qb_r4c2 standin_cell
vq_r4c3 q_r4c3 vss 0.25
vqb_r4c3 qb_r4c3 vss 1.2
xr4c3 q_r4c3 qb_r4c3 standin_cell
vq_r4c4 q_r4c4 vss 1.2
vqb_r4c4 qb_r4c4 vss 0.25
xr4c4 q_r4c4 qb_r4c4 standin_cell
vq_r4c5 q_r4c5 vss 0.25
vqb_r4c5 qb_r4c5 vss 1.2
xr4c5 q_r4c5 qb_r4c5 standin_cell
vq_r4c6 q_r4c6 vss 1.2
vqb_r4c6 qb_r4c6 vss 0.25
xr4c6 q_r4c6 qb_r4c6 standin_cell
vq_r4c7 q_r4c7 vss 0.25
vqb_r4c7 qb_r4c7 vss 1.2
xr4c7 q_r4c7 qb_r4c7 standin_cell
vq_r4c8 q_r4c8 vss 1.2
vqb_r4c8 qb_r4c8 vss 0.25
xr4c8 q_r4c8 qb_r4c8 standin_cell
vq_r4c9 q_r4c9 vss 0.25
vqb_r4c9 qb_r4c9 vss 1.2
xr4c9 q_r4c9 qb_r4c9 standin_cell
vq_r4c10 q_r4c10 vss 1.2
vqb_r4c10 qb_r4c10 vss 0.25
xr4c10 q_r4c10 qb_r4c10 standin_cell
vq_r4c11 q_r4c11 vss 0.25
vqb_r4c11 qb_r4c11 vss 1.2
xr4c11 q_r4c11 qb_r4c11 standin_cell
vq_r4c12 q_r4c12 vss 1.2
vqb_r4c12 qb_r4c12 vss 0.25
xr4c12 q_r4c12 qb_r4c12 standin_cell
vq_r4c13 q_r4c13 vss 0.25
vqb_r4c13 qb_r4c13 vss 1.2
xr4c13 q_r4c13 qb_r4c13 standin_cell
vq_r4c14 q_r4c14 vss 1.2
vqb_r4c14 qb_r4c14 vss 0.25
xr4c14 q_r4c14 qb_r4c14 standin_cell
vq_r4c15 q_r4c15 vss 0.25
vqb_r4c15 qb_r4c15 vss 1.2
xr4c15 q_r4c15 qb_r4c15 standin_cell
vq_r5c0 q_r5c0 vss 0.25
vqb_r5c0 qb_r5c0 vss 1.2
xr5c0 q_r5c0 qb_r5c0 standin_cell
vq_r5c1 q_r5c1 vss 1.2
vqb_r5c1 qb_r5c1 vss 0.25
xr5c1 q_r5c1 qb_r5c1 standin_cell
vq_r5c2 q_r5c2 vss 0.25
vqb_r5c2 qb_r5c2 vss 1.2
xr5c2 q_r5c2 qb_r5c2 standin_cell
vq_r5c3 q_r5c3 vss 1.2
vqb_r5c3 qb_r5c3 vss 0.25
xr5c3 q_r5c3 qb_r5c3 standin_cell
vq_r5c4 q_r5c4 vss 0.25
vqb_r5c4 qb_r5c4 vss 1.2
xr5c4 q_r5c4 qb_r5c4 standin_cell
vq_r5c5 q_r5c5 vss 1.2
vqb_r5c5 qb_r5c5 vss 0.25
xr5c5 q_r5c5 qb_r5c5 standin_cell
vq_r5c6 q_r5c6 vss 0.25
vqb_r5c6 qb_r5c6 vss 1.2
xr5c6 q_r5c6 qb_r5c6 standin_cell
vq_r5c7 q_r5c7 vss 0.3
vqb_r5c7 qb_r5c7 vss 1.1
xr5c7 q_r5c7 qb_r5c7 standin_cell
vq_r5c8 q_r5c8 vss 0.25
vqb_r5c8 qb_r5c8 vss 1.2
xr5c8 q_r5c8 qb_r5c8 standin_cell
vq_r5c9 q_r5c9 vss 1.2
vqb_r5c9 qb_r5c9 vss 0.25
xr5c9 q_r5c9 qb_r5c9 standin_cell
vq_r5c10 q_r5c10 vss 0.25
vqb_r5c10 qb_r5c10 vss 1.2
xr5c10 q_r5c10 qb_r5c10 standin_cell
vq_r5c11 q_r5c11 vss 1.2
vqb_r5c11 qb_r5c11 vss 0.25
xr5c11 q_r5c11 qb_r5c11 standin_cell
vq_r5c12 q_r5c12 vss 0.25
vqb_r5c12 qb_r5c12 vss 1.2
xr5c12 q_r5c12 qb_r5c12 standin_cell
vq_r5c13 q_r5c13 vss 1.2
vqb_r5c13 qb_r5c13 vss 0.25
xr5c13 q_r5c13 qb_r5c13 standin_cell
vq_r5c14 q_r5c14 vss 0.25
vqb_r5c14 qb_r5c14 vss 1.2
xr5c14 q_r5c14 qb_r5c14 standin_cell
vq_r5c15 q_r5c15 vss 1.2
vqb_r5c15 qb_r5c15 vss 0.25
xr5c15 q_r5c15 qb_r5c15 standin_cell
vq_r6c0 q_r6c0 vss 1.2
vqb_r6c0 qb_r6c0 vss 0.25
xr6c0 q_r6c0 qb_r6c0 standin_cell
vq_r6c1 q_r6c1 vss 0.25
vqb_r6c1 qb_r6c1 vss 1.2
xr6c1 q_r6c1 qb_r6c1 standin_cell
vq_r6c2 q_r6c2 vss 1.2
vqb_r6c2 qb_r6c2 vss 0.25
xr6c2 q_r6c2 qb_r6c2 standin_cell
vq_r6c3 q_r6c3 vss 0.25
vqb_r6c3 qb_r6c3 vss 1.2
xr6c3 q_r6c3 qb_r6c3 standin_cell
vq_r6c4 q_r6c4 vss 1.2
vqb_r6c4 qb_r6c4 vss 0.25
xr6c4 q_r6c4 qb_r6c4 standin_cell
vq_r6c5 q_r6c5 vss 0.25
vqb_r6c5 qb_r6c5 vss 1.2
xr6c5 q_r6c5 qb_r6c5 standin_cell
vq_r6c6 q_r6c6 vss 1.2
vqb_r6c6 qb_r6c6 vss 0.25
xr6c6 q_r6c6 qb_r6c6 standin_cell
vq_r6c7 q_r6c7 vss 0.25
vqb_r6c7 qb_r6c7 vss 1.2
xr6c7 q_r6c7 qb_r6c7 standin_cell
vq_r6c8 q_r6c8 vss 1.2
vqb_r6c8 qb_r6c8 vss 0.25
xr6c8 q_r6c8 qb_r6c8 standin_cell
vq_r6c9 q_r6c9 vss 0.25
vqb_r6c9 qb_r6c9 vss 1.2
xr6c9 q_r6c9 qb_r6c9 standin_cell
vq_r6c10 q_r6c10 vss 1.2
vqb_r6c10 qb_r6c10 vss 0.25
xr6c10 q_r6c10 qb_r6c10 standin_cell
vq_r6c11 q_r6c11 vss 0.25
vqb_r6c11 qb_r6c11 vss 1.2
xr6c11 q_r6c11 qb_r6c11 standin_cell
vq_r6c12 q_r6c12 vss 1.2
vqb_r6c12 qb_r6c12 vss 0.25
xr6c12 q_r6c12 qb_r6c12 standin_cell
vq_r6c13 q_r6c13 vss 0.25
vqb_r6c13 qb_r6c13 vss 1.2
xr6c13 q_r6c13 qb_r6c13 standin_cell
vq_r6c14 q_r6c14 vss 1.2
vqb_r6c14 qb_r6c14 vss 0.25
xr6c14 q_r6c14 qb_r6c14 standin_cell
vq_r6c15 q_r6c15 vss 0.25
vqb_r6c15 qb_r6c15 vss 1.2
xr6c15 q_r6c15 qb_r6c15 standin_cell
vq_r7c0 q_r7c0 vss 0.25
vqb_r7c0 qb_r7c0 vss 1.2
xr7c0 q_r7c0 qb_r7c0 standin_cell
vq_r7c1 q_r7c1 vss 1.2
vqb_r7c1 qb_r7c1 vss 0.25
xr7c1 q_r7c1 qb_r7c1 standin_cell
vq_r7c2 q_r7c2 vss 0.25
vqb_r7c2 qb_r7c2 vss 1.2
xr7c2 q_r7c2 qb_r7c2 standin_cell
vq_r7c3 q_r7c3 vss 1.2
vqb_r7c3 qb_r7c3 vss 0.25
xr7c3 q_r7c3 qb_r7c3 standin_cell
vq_r7c4 q_r7c4 vss 0.25
vqb_r7c4 qb_r7c4 vss 1.2
xr7c4 q_r7c4 qb_r7c4 standin_cell
vq_r7c5 q_r7c5 vss 1.2
vqb_r7c5 qb_r7c5 vss 0.25
xr7c5 q_r7c5 qb_r7c5 standin_cell
vq_r7c6 q_r7c6 vss 0.25
vqb_r7c6 qb_r7c6 vss 1.2
xr7c6 q_r7c6 qb_r7c6 standin_cell
vq_r7c7 q_r7c7 vss 1.2
vqb_r7c7 qb_r7c7 vss 0.25
xr7c7 q_r7c7 qb_r7c7 standin_cell
vq_r7c8 q_r7c8 vss 0.25
vqb_r7c8 qb_r7c8 vss 1.2
xr7c8 q_r7c8 qb_r7c8 standin_cell
vq_r7c9 q_r7c9 vss 1.2
vqb_r7c9 qb_r7c9 vss 0.25
xr7c9 q_r7c9 qb_r7c9 standin_cell
vq_r7c10 q_r7c10 vss 0.25
vqb_r7c10 qb_r7c10 vss 1.2
xr7c10 q_r7c10 qb_r7c10 standin_cell
vq_r7c11 q_r7c11 vss 1.2
vqb_r7c11 qb_r7c11 vss 0.25
xr7c11 q_r7c11 qb_r7c11 standin_cell
vq_r7c12 q_r7c12 vss 0.25
vqb_r7c12 qb_r7c12 vss 1.2
xr7c12 q_r7c12 qb_r7c12 standin_cell
vq_r7c13 q_r7c13 vss 1.2
vqb_r7c13 qb_r7c13 vss 0.25
xr7c13 q_r7c13 qb_r7c13 standin_cell
vq_r7c14 q_r7c14 vss 0.25
vqb_r7c14 qb_r7c14 vss 1.2
xr7c14 q_r7c14 qb_r7c14 standin_cell
vq_r7c15 q_r7c15 vss 1.2
vqb_r7c15 qb_r7c15 vss 0.25
xr7c15 q_r7c15 qb_r7c15 standin_cell
vq_r8c0 q_r8c0 vss 1.2
vqb_r8c0 qb_r8c0 vss 0.25
xr8c0 q_r8c0 qb_r8c0 standin_cell
vq_r8c1 q_r8c1 vss 0.25
vqb_r8c1 qb_r8c1 vss 1.2
xr8c1 q_r8c1 qb_r8c1 standin_cell
vq_r8c2 q_r8c2 vss 1.2
vqb_r8c2 qb_r8c2 vss 0.25
xr8c2 q_r8c2 qb_r8c2 standin_cell
vq_r8c3 q_r8c3 vss 0.25
vqb_r8c3 qb_r8c3 vss 1.2
xr8c3 q_r8c3 qb_r8c3 standin_cell
vq_r8c4 q_r8c4 vss 1.2
vqb_r8c4 qb_r8c4 vss 0.25
xr8c4 q_r8c4 qb_r8c4 standin_cell
vq_r8c5 q_r8c5 vss 0.25
vqb_r8c5 qb_r8c5 vss 1.2
xr8c5 q_r8c5 qb_r8c5 standin_cell
vq_r8c6 q_r8c6 vss 1.2
vqb_r8c6 qb_r8c6 vss 0.25
xr8c6 q_r8c6 qb_r8c6 standin_cell
vq_r8c7 q_r8c7 vss 0.25
vqb_r8c7 qb_r8c7 vss 1.2
xr8c7 q_r8c7 qb_r8c7 standin_cell
vq_r8c8 q_r8c8 vss 1.2
vqb_r8c8 qb_r8c8 vss 0.25
xr8c8 q_r8c8 qb_r8c8 standin_cell
vq_r8c9 q_r8c9 vss 0.25
vqb_r8c9 qb_r8c9 vss 1.2
xr8c9 q_r8c9 qb_r8c9 standin_cell
vq_r8c10 q_r8c10 vss 1.2
vqb_r8c10 qb_r8c10 vss 0.25
xr8c10 q_r8c10 qb_r8c10 standin_cell
vq_r8c11 q_r8c11 vss 0.25
vqb_r8c11 qb_r8c11 vss 1.2
xr8c11 q_r8c11 qb_r8c11 standin_cell
vq_r8c12 q_r8c12 vss 1.2
vqb_r8c12 qb_r8c12 vss 0.25
xr8c12 q_r8c12 qb_r8c12 standin_cell
vq_r8c13 q_r8c13 vss 0.25
vqb_r8c13 qb_r8c13 vss 1.2
xr8c13 q_r8c13 qb_r8c13 standin_cell
vq_r8c14 q_r8c14 vss 1.2
vqb_r8c14 qb_r8c14 vss 0.25
xr8c14 q_r8c14 qb_r8c14 standin_cell
vq_r8c15 q_r8c15 vss 0.25
vqb_r8c15 qb_r8c15 vss 1.2
xr8c15 q_r8c15 qb_r8c15 standin_cell
vq_r9c0 q_r9c0 vss 0.25
vqb_r9c0 qb_r9c0 vss 1.2
xr9c0 q_r9c0 qb_r9c0 standin_cell
vq_r9c1 q_r9c1 vss 1.2
vqb_r9c1 qb_r9c1 vss 0.25
xr9c1 q_r9c1 qb_r9c1 standin_cell
vq_r9c2 q_r9c2 vss 0.25
vqb_r9c2 qb_r9c2 vss 1.2
xr9c2 q_r9c2 qb_r9c2 standin_cell
vq_r9c3 q_r9c3 vss 1.2
vqb_r9c3 qb_r9c3 vss 0.25
xr9c3 q_r9c3 qb_r9c3 standin_cell
vq_r9c4 q_r9c4 vss 0.25
vqb_r9c4 qb_r9c4 vss 1.2
xr9c4 q_r9c4 qb_r9c4 standin_cell
vq_r9c5 q_r9c5 vss 1.2
vqb_r9c5 qb_r9c5 vss 0.25
xr9c5 q_r9c5 qb_r9c5 standin_cell
vq_r9c6 q_r9c6 vss 0.25
vqb_r9c6 qb_r9c6 vss 1.2
xr9c6 q_r9c6 qb_r9c6 standin_cell
vq_r9c7 q_r9c7 vss 1.2
vqb_r9c7 qb_r9c7 vss 0.25
xr9c7 q_r9c7 qb_r9c7 standin_cell
vq_r9c8 q_r9c8 vss 0.25
vqb_r9c8 qb_r9c8 vss 1.2
xr9c8 q_r9c8 qb_r9c8 standin_cell
vq_r9c9 q_r9c9 vss 1.2
vqb_r9c9 qb_r9c9 vss 0.25
xr9c9 q_r9c9 qb_r9c9 standin_cell
vq_r9c10 q_r9c10 vss 0.25
vqb_r9c10 qb_r9c10 vss 1.2
xr9c10 q_r9c10 qb_r9c10 standin_cell
vq_r9c11 q_r9c11 vss 1.2
vqb_r9c11 qb_r9c11 vss 0.25
xr9c11 q_r9c11 qb_r9c11 standin_cell
vq_r9c12 q_r9c12 vss 0.25
vqb_r9c12 qb_r9c12 vss 1.2
xr9c12 q_r9c12 qb_r9c12 standin_cell
vq_r9c13 q_r9c13 vss 1.2
vqb_r9c13 qb_r9c13 vss 0.25
xr9c13 q_r9c13 qb_r9c13 standin_cell
vq_r9c14 q_r9c14 vss 0.25
vqb_r9c14 qb_r9c14 vss 1.2
xr9c14 q_r9c14 qb_r9c14 standin_cell
vq_r9c15 q_r9c15 vss 1.2
vqb_r9c15 qb_r9c15 vss 0.25
xr9c15 q_r9c15 qb_r9c15 standin_cell
vq_r10c0 q_r10c0 vss 0.3
vqb_r10c0 qb_r10c0 vss 0.25
xr10c0 q_r10c0 qb_r10c0 standin_cell
vq_r10c1 q_r10c1 vss 0.25
vqb_r10c1 qb_r10c1 vss 1.2
xr10c1 q_r10c1 qb_r10c1 standin_cell
vq_r10c2 q_r10c2 vss 1.2
vqb_r10c2 qb_r10c2 vss 0.25
xr10c2 q_r10c2 qb_r10c2 standin_cell
vq_r10c3 q_r10c3 vss 0.25
vqb_r10c3 qb_r10c3 vss 1.2
xr10c3 q_r10c3 qb_r10c3 standin_cell
vq_r10c4 q_r10c4 vss 1.2
vqb_r10c4 qb_r10c4 vss 0.25
xr10c4 q_r10c4 qb_r10c4 standin_cell
vq_r10c5 q_r10c5 vss 0.25
vqb_r10c5 qb_r10c5 vss 1.2
xr10c5 q_r10c5 qb_r10c5 standin_cell
vq_r10c6 q_r10c6 vss 1.2
vqb_r10c6 qb_r10c6 vss 0.25
xr10c6 q_r10c6 qb_r10c6 standin_cell
vq_r10c7 q_r10c7 vss 0.25
vqb_r10c7 qb_r10c7 vss 1.2
xr10c7 q_r10c7 qb_r10c7 standin_cell
vq_r10c8 q_r10c8 vss 1.2
vqb_r10c8 qb_r10c8 vss 0.25
xr10c8 q_r10c8 qb_r10c8 standin_cell
vq_r10c9 q_r10c9 vss 0.25
vqb_r10c9 qb_r10c9 vss 1.2
xr10c9 q_r10c9 qb_r10c9 standin_cell
vq_r10c10 q_r10c10 vss 1.2
vqb_r10c10 qb_r10c10 vss 0.25
xr10c10 q_r10c10 qb_r10c10 standin_cell
vq_r10c11 q_r10c11 vss 0.25
vqb_r10c11 qb_r10c11 vss 1.2
xr10c11 q_r10c11 qb_r10c11 standin_cell
vq_r10c12 q_r10c12 vss 1.2
vqb_r10c12 qb_r10c12 vss 0.25
xr10c12 q_r10c12 qb_r10c12 standin_cell
vq_r10c13 q_r10c13 vss 0.25
vqb_r10c13 qb_r10c13 vss 1.2
xr10c13 q_r10c13 qb_r10c13 standin_cell
vq_r10c14 q_r10c14 vss 1.2
vqb_r10c14 qb_r10c14 vss 0.25
xr10c14 q_r10c14 qb_r10c14 standin_cell
vq_r10c15 q_r10c15 vss 0.25
vqb_r10c15 qb_r10c15 vss 1.2
xr10c15 q_r10c15 qb_r10c15 standin_cell
vq_r11c0 q_r11c0 vss 0.25
vqb_r11c0 qb_r11c0 vss 1.2
xr11c0 q_r11c0 qb_r11c0 standin_cell
vq_r11c1 q_r11c1 vss 1.2
vqb_r11c1 qb_r11c1 vss 0.25
xr11c1 q_r11c1 qb_r11c1 standin_cell
vq_r11c2 q_r11c2 vss 0.25
vqb_r11c2 qb_r11c2 vss 1.2
xr11c2 q_r11c2 qb_r11c2 standin_cell
vq_r11c3 q_r11c3 vss 1.2
vqb_r11c3 qb_r11c3 vss 0.25
xr11c3 q_r11c3 qb_r11c3 standin_cell
vq_r11c4 q_r11c4 vss 0.25
vqb_r11c4 qb_r11c4 vss 1.2
xr11c4 q_r11c4 qb_r11c4 standin_cell
vq_r11c5 q_r11c5 vss 1.2
vqb_r11c5 qb_r11c5 vss 0.25
xr11c5 q_r11c5 qb_r11c5 standin_cell
vq_r11c6 q_r11c6 vss 0.25
vqb_r11c6 qb_r11c6 vss 1.2
xr11c6 q_r11c6 qb_r11c6 standin_cell
vq_r11c7 q_r11c7 vss 1.2
vqb_r11c7 qb_r11c7 vss 0.25
xr11c7 q_r11c7 qb_r11c7 standin_cell
vq_r11c8 q_r11c8 vss 0.25
vqb_r11c8 qb_r11c8 vss 1.2
xr11c8 q_r11c8 qb_r11c8 standin_cell
vq_r11c9 q_r11c9 vss 1.2
vqb_r11c9 qb_r11c9 vss 0.25
xr11c9 q_r11c9 qb_r11c9 standin_cell
vq_r11c10 q_r11c10 vss 0.25
vqb_r11c10 qb_r11c10 vss 1.2
xr11c10 q_r11c10 qb_r11c10 standin_cell
vq_r11c11 q_r11c11 vss 1.2
vqb_r11c11 qb_r11c11 vss 0.25
xr11c11 q_r11c11 qb_r11c11 standin_cell
vq_r11c12 q_r11c12 vss 0.25
vqb_r11c12 qb_r11c12 vss 1.2
xr11c12 q_r11c12 qb_r11c12 standin_cell
vq_r11c13 q_r11c13 vss 1.2
vqb_r11c13 qb_r11c13 vss 0.25
xr11c13 q_r11c13 qb_r11c13 standin_cell
vq_r11c14 q_r11c14 vss 0.25
vqb_r11c14 qb_r11c14 vss 1.2
xr11c14 q_r11c14 qb_r11c14 standin_cell
vq_r11c15 q_r11c15 vss 1.2
vqb_r11c15 qb_r11c15 vss 0.25
xr11c15 q_r11c15 qb_r11c15 standin_cell
vq_r12c0 q_r12c0 vss 1.2
vqb_r12c0 qb_r12c0 vss 0.25
xr12c0 q_r12c0 qb_r12c0 standin_cell
vq_r12c1 q_r12c1 vss 0.25
vqb_r12c1 qb_r12c1 vss 1.2
xr12c1 q_r12c1 qb_r12c1 standin_cell
vq_r12c2 q_r12c2 vss 1.2
vqb_r12c2 qb_r12c2 vss 0.25
xr12c2 q_r12c2 qb_r12c2 standin_cell
vq_r12c3 q_r12c3 vss 0.25
vqb_r12c3 qb_r12c3 vss 1.2
xr12c3 q_r12c3 qb_r12c3 standin_cell
vq_r12c4 q_r12c4 vss 1.2
vqb_r12c4 qb_r12c4 vss 0.25
xr12c4 q_r12c4 qb_r12c4 standin_cell
vq_r12c5 q_r12c5 vss 0.25
vqb_r12c5 qb_r12c5 vss 1.2
xr12c5 q_r12c5 qb_r12c5 standin_cell
vq_r12c6 q_r12c6 vss 1.2
vqb_r12c6 qb_r12c6 vss 0.25
xr12c6 q_r12c6 qb_r12c6 standin_cell
vq_r12c7 q_r12c7 vss 0.25
vqb_r12c7 qb_r12c7 vss 1.2
xr12c7 q_r12c7 qb_r12c7 standin_cell
vq_r12c8 q_r12c8 vss 1.2
vqb_r12c8 qb_r12c8 vss 0.25
xr12c8 q_r12c8 qb_r12c8 standin_cell
vq_r12c9 q_r12c9 vss 0.25
vqb_r12c9 qb_r12c9 vss 1.2
xr12c9 q_r12c9 qb_r12c9 standin_cell
vq_r12c10 q_r12c10 vss 1.2
vqb_r12c10 qb_r12c10 vss 0.25
xr12c10 q_r12c10 qb_r12c10 standin_cell
vq_r12c11 q_r12c11 vss 0.25
vqb_r12c11 qb_r12c11 vss 1.2
xr12c11 q_r12c11 qb_r12c11 standin_cell
vq_r12c12 q_r12c12 vss 1.2
vqb_r12c12 qb_r12c12 vss 0.25
xr12c12 q_r12c12 qb_r12c12 standin_cell
vq_r12c13 q_r12c13 vss 0.25
vqb_r12c13 qb_r12c13 vss 1.2
xr12c13 q_r12c13 qb_r12c13 standin_cell
vq_r12c14 q_r12c14 vss 1.2
vqb_r12c14 qb_r12c14 vss 0.25
xr12c14 q_r12c14 qb_r12c14 standin_cell
vq_r12c15 q_r12c15 vss 0.25
vqb_r12c15 qb_r12c15 vss 1.2
xr12c15 q_r12c15 qb_r12c15 standin_cell
vq_r13c0 q_r13c0 vss 0.25
vqb_r13c0 qb_r13c0 vss 1.2
xr13c0 q_r13c0 qb_r13c0 standin_cell
vq_r13c1 q_r13c1 vss 1.2
vqb_r13c1 qb_r13c1 vss 0.25
xr13c1 q_r13c1 qb_r13c1 standin_cell
vq_r13c2 q_r13c2 vss 0.25
vqb_r13c2 qb_r13c2 vss 1.2
xr13c2 q_r13c2 qb_r13c2 standin_cell
vq_r13c3 q_r13c3 vss 1.2
vqb_r13c3 qb_r13c3 vss 0.25
xr13c3 q_r13c3 qb_r13c3 standin_cell
vq_r13c4 q_r13c4 vss 0.25
vqb_r13c4 qb_r13c4 vss 1.2
xr13c4 q_r13c4 qb_r13c4 standin_cell
vq_r13c5 q_r13c5 vss 1.2
vqb_r13c5 qb_r13c5 vss 0.25
xr13c5 q_r13c5 qb_r13c5 standin_cell
vq_r13c6 q_r13c6 vss 0.25
vqb_r13c6 qb_r13c6 vss 1.2
xr13c6 q_r13c6 qb_r13c6 standin_cell
vq_r13c7 q_r13c7 vss 1.2
vqb_r13c7 qb_r13c7 vss 0.25
xr13c7 q_r13c7 qb_r13c7 standin_cell
vq_r13c8 q_r13c8 vss 0.25
vqb_r13c8 qb_r13c8 vss 1.2
xr13c8 q_r13c8 qb_r13c8 standin_cell
vq_r13c9 q_r13c9 vss 1.2
vqb_r13c9 qb_r13c9 vss 0.25
xr13c9 q_r13c9 qb_r13c9 standin_cell
vq_r13c10 q_r13c10 vss 0.25
vqb_r13c10 qb_r13c10 vss 1.2
xr13c10 q_r13c10 qb_r13c10 standin_cell
vq_r13c11 q_r13c11 vss 1.2
vqb_r13c11 qb_r13c11 vss 0.25
xr13c11 q_r13c11 qb_r13c11 standin_cell
vq_r13c12 q_r13c12 vss 0.25
vqb_r13c12 qb_r13c12 vss 1.2
xr13c12 q_r13c12 qb_r13c12 standin_cell
vq_r13c13 q_r13c13 vss 1.2
vqb_r13c13 qb_r13c13 vss 0.25
xr13c13 q_r13c13 qb_r13c13 standin_cell
vq_r13c14 q_r13c14 vss 0.25
vqb_r13c14 qb_r13c14 vss 1.2
xr13c14 q_r13c14 qb_r13c14 standin_cell
vq_r13c15 q_r13c15 vss 1.2
vqb_r13c15 qb_r13c15 vss 0.25
xr13c15 q_r13c15 qb_r13c15 standin_cell
vq_r14c0 q_r14c0 vss 1.2
vqb_r14c0 qb_r14c0 vss 0.25
xr14c0 q_r14c0 qb_r14c0 standin_cell
vq_r14c1 q_r14c1 vss 0.25
vqb_r14c1 qb_r14c1 vss 1.2
xr14c1 q_r14c1 qb_r14c1 standin_cell
vq_r14c2 q_r14c2 vss 1.2
vqb_r14c2 qb_r14c2 vss 0.25
xr14c2 q_r14c2 qb_r14c2 standin_cell
vq_r14c3 q_r14c3 vss 0.25
vqb_r14c3 qb_r14c3 vss 1.2
xr14c3 q_r14c3 qb_r14c3 standin_cell
vq_r14c4 q_r14c4 vss 1.2
vqb_r14c4 qb_r14c4 vss 0.25
xr14c4 q_r14c4 qb_r14c4 standin_cell
vq_r14c5 q_r14c5 vss 0.25
vqb_r14c5 qb_r14c5 vss 1.2
xr14c5 q_r14c5 qb_r14c5 standin_cell
vq_r14c6 q_r14c6 vss 1.2
vqb_r14c6 qb_r14c6 vss 0.25
xr14c6 q_r14c6 qb_r14c6 standin_cell
vq_r14c7 q_r14c7 vss 0.25
vqb_r14c7 qb_r14c7 vss 1.2
xr14c7 q_r14c7 qb_r14c7 standin_cell
vq_r14c8 q_r14c8 vss 1.2
vqb_r14c8 qb_r14c8 vss 0.25
xr14c8 q_r14c8 qb_r14c8 standin_cell
vq_r14c9 q_r14c9 vss 0.25
vqb_r14c9 qb_r14c9 vss 1.2
xr14c9 q_r14c9 qb_r14c9 standin_cell
vq_r14c10 q_r14c10 vss 1.2
vqb_r14c10 qb_r14c10 vss 0.25
xr14c10 q_r14c10 qb_r14c10 standin_cell
vq_r14c11 q_r14c11 vss 0.25
vqb_r14c11 qb_r14c11 vss 1.2
xr14c11 q_r14c11 qb_r14c11 standin_cell
vq_r14c12 q_r14c12 vss 1.2
vqb_r14c12 qb_r14c12 vss 0.25
xr14c12 q_r14c12 qb_r14c12 standin_cell
vq_r14c13 q_r14c13 vss 0.25
vqb_r14c13 qb_r14c13 vss 1.2
xr14c13 q_r14c13 qb_r14c13 standin_cell
vq_r14c14 q_r14c14 vss 1.2
vqb_r14c14 qb_r14c14 vss 0.25
xr14c14 q_r14c14 qb_r14c14 standin_cell
vq_r14c15 q_r14c15 vss 0.25
vqb_r14c15 qb_r14c15 vss 1.2
xr14c15 q_r14c15 qb_r14c15 standin_cell
vq_r15c0 q_r15c0 vss 0.25
vqb_r15c0 qb_r15c0 vss 1.2
xr15c0 q_r15c0 qb_r15c0 standin_cell
vq_r15c1 q_r15c1 vss 1.2
vqb_r15c1 qb_r15c1 vss 0.25
xr15c1 q_r15c1 qb_r15c1 standin_cell
vq_r15c2 q_r15c2 vss 0.25
vqb_r15c2 qb_r15c2 vss 1.2
xr15c2 q_r15c2 qb_r15c2 standin_cell
vq_r15c3 q_r15c3 vss 1.2
vqb_r15c3 qb_r15c3 vss 0.25
xr15c3 q_r15c3 qb_r15c3 standin_cell
vq_r15c4 q_r15c4 vss 0.25
vqb_r15c4 qb_r15c4 vss 1.2
xr15c4 q_r15c4 qb_r15c4 standin_cell
vq_r15c5 q_r15c5 vss 1.2
vqb_r15c5 qb_r15c5 vss 0.25
xr15c5 q_r15c5 qb_r15c5 standin_cell
vq_r15c6 q_r15c6 vss 0.25
vqb_r15c6 qb_r15c6 vss 1.2
xr15c6 q_r15c6 qb_r15c6 standin_cell
vq_r15c7 q_r15c7 vss 1.2
vqb_r15c7 qb_r15c7 vss 0.25
xr15c7 q_r15c7 qb_r15c7 standin_cell
vq_r15c8 q_r15c8 vss 0.25
vqb_r15c8 qb_r15c8 vss 1.2
xr15c8 q_r15c8 qb_r15c8 standin_cell
vq_r15c9 q_r15c9 vss 1.2
vqb_r15c9 qb_r15c9 vss 0.25
xr15c9 q_r15c9 qb_r15c9 standin_cell
vq_r15c10 q_r15c10 vss 0.25
vqb_r15c10 qb_r15c10 vss 1.2
xr15c10 q_r15c10 qb_r15c10 standin_cell
vq_r15c11 q_r15c11 vss 1.2
vqb_r15c11 qb_r15c11 vss 0.25
xr15c11 q_r15c11 qb_r15c11 standin_cell
vq_r15c12 q_r15c12 vss 0.25
vqb_r15c12 qb_r15c12 vss 1.2
xr15c12 q_r15c12 qb_r15c12 standin_cell
vq_r15c13 q_r15c13 vss 1.2
vqb_r15c13 qb_r15c13 vss 0.25
xr15c13 q_r15c13 qb_r15c13 standin_cell
vq_r15c14 q_r15c14 vss 0.25
vqb_r15c14 qb_r15c14 vss 1.2
xr15c14 q_r15c14 qb_r15c14 standin_cell
vq_r15c15 q_r15c15 vss 1.2
vqb_r15c15 qb_r15c15 vss 0.25
xr15c15 q_r15c15 qb_r15c15 standin_cell
.ends

.subckt standin_cell a b
rq a q 1   ; no current flows, so q follows a exactly
rqb b qb 1
.ends
