* VSSA is charged by a fraction of a nA at the cold corners and takes milliseconds to settle. An operating
* point with the cell states as nodesets went through gmin stepping and left every cell at its
* metastable point, so the states are set by .ic and a transient of 20 ms with steps that grow to
* 0.4 ms carries the rails to their hold point.
.param vssa_guess=0.25 vddp_guess=0.02

vsupply vdd 0 {vdd}

* PINS
* As the controller leaves them in the hold.
vhigh high 0 {vdd}
vlow low 0 0
rsleep high sleep 200
rhold_en high hold_en 200
rhdr_on high hdr_on 200
raclk high aclk 200
rrd low rd 200
rwr low wr 200
rdis low dis 200
rwl_park low wl_park 200
rrow0 low row0 200
rrow1 low row1 200
rrow2 low row2 200
rrow3 low row3 200
rd0 low d0 200
rd1 low d1 200
rd2 low d2 200
rd3 low d3 200
rd4 low d4 200
rd5 low d5 200
rd6 low d6 200
rd7 low d7 200
rd8 low d8 200
rd9 low d9 200
rd10 low d10 200
rd11 low d11 200
rd12 low d12 200
rd13 low d13 200
rd14 low d14 200
rd15 low d15 200
rq0 q0 0 1g
rq1 q1 0 1g
rq2 q2 0 1g
rq3 q3 0 1g
rq4 q4 0 1g
rq5 q5 0 1g
rq6 q6 0 1g
rq7 q7 0 1g
rq8 q8 0 1g
rq9 q9 0 1g
rq10 q10 0 1g
rq11 q11 0 1g
rq12 q12 0 1g
rq13 q13 0 1g
rq14 q14 0 1g
rq15 q15 0 1g

xdut aclk rd wr dis wl_park hdr_on sleep hold_en row0 row1 row2 row3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 puf_macro

.csparam extracted={extracted}

* HELD PATTERN
* Checkerboard, a 1 where row and column add up to an even number.
.if (extracted == 1)
.ic v(xdut.xcore.xr0c0_q)={vdd} v(xdut.xcore.xr0c0_qb)={vssa_guess} v(xdut.xcore.xr0c1_q)={vssa_guess} v(xdut.xcore.xr0c1_qb)={vdd} v(xdut.xcore.xr0c2_q)={vdd} v(xdut.xcore.xr0c2_qb)={vssa_guess} v(xdut.xcore.xr0c3_q)={vssa_guess} v(xdut.xcore.xr0c3_qb)={vdd}
+ v(xdut.xcore.xr0c4_q)={vdd} v(xdut.xcore.xr0c4_qb)={vssa_guess} v(xdut.xcore.xr0c5_q)={vssa_guess} v(xdut.xcore.xr0c5_qb)={vdd} v(xdut.xcore.xr0c6_q)={vdd} v(xdut.xcore.xr0c6_qb)={vssa_guess} v(xdut.xcore.xr0c7_q)={vssa_guess} v(xdut.xcore.xr0c7_qb)={vdd}
+ v(xdut.xcore.xr0c8_q)={vdd} v(xdut.xcore.xr0c8_qb)={vssa_guess} v(xdut.xcore.xr0c9_q)={vssa_guess} v(xdut.xcore.xr0c9_qb)={vdd} v(xdut.xcore.xr0c10_q)={vdd} v(xdut.xcore.xr0c10_qb)={vssa_guess} v(xdut.xcore.xr0c11_q)={vssa_guess} v(xdut.xcore.xr0c11_qb)={vdd}
+ v(xdut.xcore.xr0c12_q)={vdd} v(xdut.xcore.xr0c12_qb)={vssa_guess} v(xdut.xcore.xr0c13_q)={vssa_guess} v(xdut.xcore.xr0c13_qb)={vdd} v(xdut.xcore.xr0c14_q)={vdd} v(xdut.xcore.xr0c14_qb)={vssa_guess} v(xdut.xcore.xr0c15_q)={vssa_guess} v(xdut.xcore.xr0c15_qb)={vdd}
.ic v(xdut.xcore.xr1c0_q)={vssa_guess} v(xdut.xcore.xr1c0_qb)={vdd} v(xdut.xcore.xr1c1_q)={vdd} v(xdut.xcore.xr1c1_qb)={vssa_guess} v(xdut.xcore.xr1c2_q)={vssa_guess} v(xdut.xcore.xr1c2_qb)={vdd} v(xdut.xcore.xr1c3_q)={vdd} v(xdut.xcore.xr1c3_qb)={vssa_guess}
+ v(xdut.xcore.xr1c4_q)={vssa_guess} v(xdut.xcore.xr1c4_qb)={vdd} v(xdut.xcore.xr1c5_q)={vdd} v(xdut.xcore.xr1c5_qb)={vssa_guess} v(xdut.xcore.xr1c6_q)={vssa_guess} v(xdut.xcore.xr1c6_qb)={vdd} v(xdut.xcore.xr1c7_q)={vdd} v(xdut.xcore.xr1c7_qb)={vssa_guess}
+ v(xdut.xcore.xr1c8_q)={vssa_guess} v(xdut.xcore.xr1c8_qb)={vdd} v(xdut.xcore.xr1c9_q)={vdd} v(xdut.xcore.xr1c9_qb)={vssa_guess} v(xdut.xcore.xr1c10_q)={vssa_guess} v(xdut.xcore.xr1c10_qb)={vdd} v(xdut.xcore.xr1c11_q)={vdd} v(xdut.xcore.xr1c11_qb)={vssa_guess}
+ v(xdut.xcore.xr1c12_q)={vssa_guess} v(xdut.xcore.xr1c12_qb)={vdd} v(xdut.xcore.xr1c13_q)={vdd} v(xdut.xcore.xr1c13_qb)={vssa_guess} v(xdut.xcore.xr1c14_q)={vssa_guess} v(xdut.xcore.xr1c14_qb)={vdd} v(xdut.xcore.xr1c15_q)={vdd} v(xdut.xcore.xr1c15_qb)={vssa_guess}
.ic v(xdut.xcore.xr2c0_q)={vdd} v(xdut.xcore.xr2c0_qb)={vssa_guess} v(xdut.xcore.xr2c1_q)={vssa_guess} v(xdut.xcore.xr2c1_qb)={vdd} v(xdut.xcore.xr2c2_q)={vdd} v(xdut.xcore.xr2c2_qb)={vssa_guess} v(xdut.xcore.xr2c3_q)={vssa_guess} v(xdut.xcore.xr2c3_qb)={vdd}
+ v(xdut.xcore.xr2c4_q)={vdd} v(xdut.xcore.xr2c4_qb)={vssa_guess} v(xdut.xcore.xr2c5_q)={vssa_guess} v(xdut.xcore.xr2c5_qb)={vdd} v(xdut.xcore.xr2c6_q)={vdd} v(xdut.xcore.xr2c6_qb)={vssa_guess} v(xdut.xcore.xr2c7_q)={vssa_guess} v(xdut.xcore.xr2c7_qb)={vdd}
+ v(xdut.xcore.xr2c8_q)={vdd} v(xdut.xcore.xr2c8_qb)={vssa_guess} v(xdut.xcore.xr2c9_q)={vssa_guess} v(xdut.xcore.xr2c9_qb)={vdd} v(xdut.xcore.xr2c10_q)={vdd} v(xdut.xcore.xr2c10_qb)={vssa_guess} v(xdut.xcore.xr2c11_q)={vssa_guess} v(xdut.xcore.xr2c11_qb)={vdd}
+ v(xdut.xcore.xr2c12_q)={vdd} v(xdut.xcore.xr2c12_qb)={vssa_guess} v(xdut.xcore.xr2c13_q)={vssa_guess} v(xdut.xcore.xr2c13_qb)={vdd} v(xdut.xcore.xr2c14_q)={vdd} v(xdut.xcore.xr2c14_qb)={vssa_guess} v(xdut.xcore.xr2c15_q)={vssa_guess} v(xdut.xcore.xr2c15_qb)={vdd}
.ic v(xdut.xcore.xr3c0_q)={vssa_guess} v(xdut.xcore.xr3c0_qb)={vdd} v(xdut.xcore.xr3c1_q)={vdd} v(xdut.xcore.xr3c1_qb)={vssa_guess} v(xdut.xcore.xr3c2_q)={vssa_guess} v(xdut.xcore.xr3c2_qb)={vdd} v(xdut.xcore.xr3c3_q)={vdd} v(xdut.xcore.xr3c3_qb)={vssa_guess}
+ v(xdut.xcore.xr3c4_q)={vssa_guess} v(xdut.xcore.xr3c4_qb)={vdd} v(xdut.xcore.xr3c5_q)={vdd} v(xdut.xcore.xr3c5_qb)={vssa_guess} v(xdut.xcore.xr3c6_q)={vssa_guess} v(xdut.xcore.xr3c6_qb)={vdd} v(xdut.xcore.xr3c7_q)={vdd} v(xdut.xcore.xr3c7_qb)={vssa_guess}
+ v(xdut.xcore.xr3c8_q)={vssa_guess} v(xdut.xcore.xr3c8_qb)={vdd} v(xdut.xcore.xr3c9_q)={vdd} v(xdut.xcore.xr3c9_qb)={vssa_guess} v(xdut.xcore.xr3c10_q)={vssa_guess} v(xdut.xcore.xr3c10_qb)={vdd} v(xdut.xcore.xr3c11_q)={vdd} v(xdut.xcore.xr3c11_qb)={vssa_guess}
+ v(xdut.xcore.xr3c12_q)={vssa_guess} v(xdut.xcore.xr3c12_qb)={vdd} v(xdut.xcore.xr3c13_q)={vdd} v(xdut.xcore.xr3c13_qb)={vssa_guess} v(xdut.xcore.xr3c14_q)={vssa_guess} v(xdut.xcore.xr3c14_qb)={vdd} v(xdut.xcore.xr3c15_q)={vdd} v(xdut.xcore.xr3c15_qb)={vssa_guess}
.ic v(xdut.xcore.xr4c0_q)={vdd} v(xdut.xcore.xr4c0_qb)={vssa_guess} v(xdut.xcore.xr4c1_q)={vssa_guess} v(xdut.xcore.xr4c1_qb)={vdd} v(xdut.xcore.xr4c2_q)={vdd} v(xdut.xcore.xr4c2_qb)={vssa_guess} v(xdut.xcore.xr4c3_q)={vssa_guess} v(xdut.xcore.xr4c3_qb)={vdd}
+ v(xdut.xcore.xr4c4_q)={vdd} v(xdut.xcore.xr4c4_qb)={vssa_guess} v(xdut.xcore.xr4c5_q)={vssa_guess} v(xdut.xcore.xr4c5_qb)={vdd} v(xdut.xcore.xr4c6_q)={vdd} v(xdut.xcore.xr4c6_qb)={vssa_guess} v(xdut.xcore.xr4c7_q)={vssa_guess} v(xdut.xcore.xr4c7_qb)={vdd}
+ v(xdut.xcore.xr4c8_q)={vdd} v(xdut.xcore.xr4c8_qb)={vssa_guess} v(xdut.xcore.xr4c9_q)={vssa_guess} v(xdut.xcore.xr4c9_qb)={vdd} v(xdut.xcore.xr4c10_q)={vdd} v(xdut.xcore.xr4c10_qb)={vssa_guess} v(xdut.xcore.xr4c11_q)={vssa_guess} v(xdut.xcore.xr4c11_qb)={vdd}
+ v(xdut.xcore.xr4c12_q)={vdd} v(xdut.xcore.xr4c12_qb)={vssa_guess} v(xdut.xcore.xr4c13_q)={vssa_guess} v(xdut.xcore.xr4c13_qb)={vdd} v(xdut.xcore.xr4c14_q)={vdd} v(xdut.xcore.xr4c14_qb)={vssa_guess} v(xdut.xcore.xr4c15_q)={vssa_guess} v(xdut.xcore.xr4c15_qb)={vdd}
.ic v(xdut.xcore.xr5c0_q)={vssa_guess} v(xdut.xcore.xr5c0_qb)={vdd} v(xdut.xcore.xr5c1_q)={vdd} v(xdut.xcore.xr5c1_qb)={vssa_guess} v(xdut.xcore.xr5c2_q)={vssa_guess} v(xdut.xcore.xr5c2_qb)={vdd} v(xdut.xcore.xr5c3_q)={vdd} v(xdut.xcore.xr5c3_qb)={vssa_guess}
+ v(xdut.xcore.xr5c4_q)={vssa_guess} v(xdut.xcore.xr5c4_qb)={vdd} v(xdut.xcore.xr5c5_q)={vdd} v(xdut.xcore.xr5c5_qb)={vssa_guess} v(xdut.xcore.xr5c6_q)={vssa_guess} v(xdut.xcore.xr5c6_qb)={vdd} v(xdut.xcore.xr5c7_q)={vdd} v(xdut.xcore.xr5c7_qb)={vssa_guess}
+ v(xdut.xcore.xr5c8_q)={vssa_guess} v(xdut.xcore.xr5c8_qb)={vdd} v(xdut.xcore.xr5c9_q)={vdd} v(xdut.xcore.xr5c9_qb)={vssa_guess} v(xdut.xcore.xr5c10_q)={vssa_guess} v(xdut.xcore.xr5c10_qb)={vdd} v(xdut.xcore.xr5c11_q)={vdd} v(xdut.xcore.xr5c11_qb)={vssa_guess}
+ v(xdut.xcore.xr5c12_q)={vssa_guess} v(xdut.xcore.xr5c12_qb)={vdd} v(xdut.xcore.xr5c13_q)={vdd} v(xdut.xcore.xr5c13_qb)={vssa_guess} v(xdut.xcore.xr5c14_q)={vssa_guess} v(xdut.xcore.xr5c14_qb)={vdd} v(xdut.xcore.xr5c15_q)={vdd} v(xdut.xcore.xr5c15_qb)={vssa_guess}
.ic v(xdut.xcore.xr6c0_q)={vdd} v(xdut.xcore.xr6c0_qb)={vssa_guess} v(xdut.xcore.xr6c1_q)={vssa_guess} v(xdut.xcore.xr6c1_qb)={vdd} v(xdut.xcore.xr6c2_q)={vdd} v(xdut.xcore.xr6c2_qb)={vssa_guess} v(xdut.xcore.xr6c3_q)={vssa_guess} v(xdut.xcore.xr6c3_qb)={vdd}
+ v(xdut.xcore.xr6c4_q)={vdd} v(xdut.xcore.xr6c4_qb)={vssa_guess} v(xdut.xcore.xr6c5_q)={vssa_guess} v(xdut.xcore.xr6c5_qb)={vdd} v(xdut.xcore.xr6c6_q)={vdd} v(xdut.xcore.xr6c6_qb)={vssa_guess} v(xdut.xcore.xr6c7_q)={vssa_guess} v(xdut.xcore.xr6c7_qb)={vdd}
+ v(xdut.xcore.xr6c8_q)={vdd} v(xdut.xcore.xr6c8_qb)={vssa_guess} v(xdut.xcore.xr6c9_q)={vssa_guess} v(xdut.xcore.xr6c9_qb)={vdd} v(xdut.xcore.xr6c10_q)={vdd} v(xdut.xcore.xr6c10_qb)={vssa_guess} v(xdut.xcore.xr6c11_q)={vssa_guess} v(xdut.xcore.xr6c11_qb)={vdd}
+ v(xdut.xcore.xr6c12_q)={vdd} v(xdut.xcore.xr6c12_qb)={vssa_guess} v(xdut.xcore.xr6c13_q)={vssa_guess} v(xdut.xcore.xr6c13_qb)={vdd} v(xdut.xcore.xr6c14_q)={vdd} v(xdut.xcore.xr6c14_qb)={vssa_guess} v(xdut.xcore.xr6c15_q)={vssa_guess} v(xdut.xcore.xr6c15_qb)={vdd}
.ic v(xdut.xcore.xr7c0_q)={vssa_guess} v(xdut.xcore.xr7c0_qb)={vdd} v(xdut.xcore.xr7c1_q)={vdd} v(xdut.xcore.xr7c1_qb)={vssa_guess} v(xdut.xcore.xr7c2_q)={vssa_guess} v(xdut.xcore.xr7c2_qb)={vdd} v(xdut.xcore.xr7c3_q)={vdd} v(xdut.xcore.xr7c3_qb)={vssa_guess}
+ v(xdut.xcore.xr7c4_q)={vssa_guess} v(xdut.xcore.xr7c4_qb)={vdd} v(xdut.xcore.xr7c5_q)={vdd} v(xdut.xcore.xr7c5_qb)={vssa_guess} v(xdut.xcore.xr7c6_q)={vssa_guess} v(xdut.xcore.xr7c6_qb)={vdd} v(xdut.xcore.xr7c7_q)={vdd} v(xdut.xcore.xr7c7_qb)={vssa_guess}
+ v(xdut.xcore.xr7c8_q)={vssa_guess} v(xdut.xcore.xr7c8_qb)={vdd} v(xdut.xcore.xr7c9_q)={vdd} v(xdut.xcore.xr7c9_qb)={vssa_guess} v(xdut.xcore.xr7c10_q)={vssa_guess} v(xdut.xcore.xr7c10_qb)={vdd} v(xdut.xcore.xr7c11_q)={vdd} v(xdut.xcore.xr7c11_qb)={vssa_guess}
+ v(xdut.xcore.xr7c12_q)={vssa_guess} v(xdut.xcore.xr7c12_qb)={vdd} v(xdut.xcore.xr7c13_q)={vdd} v(xdut.xcore.xr7c13_qb)={vssa_guess} v(xdut.xcore.xr7c14_q)={vssa_guess} v(xdut.xcore.xr7c14_qb)={vdd} v(xdut.xcore.xr7c15_q)={vdd} v(xdut.xcore.xr7c15_qb)={vssa_guess}
.ic v(xdut.xcore.xr8c0_q)={vdd} v(xdut.xcore.xr8c0_qb)={vssa_guess} v(xdut.xcore.xr8c1_q)={vssa_guess} v(xdut.xcore.xr8c1_qb)={vdd} v(xdut.xcore.xr8c2_q)={vdd} v(xdut.xcore.xr8c2_qb)={vssa_guess} v(xdut.xcore.xr8c3_q)={vssa_guess} v(xdut.xcore.xr8c3_qb)={vdd}
+ v(xdut.xcore.xr8c4_q)={vdd} v(xdut.xcore.xr8c4_qb)={vssa_guess} v(xdut.xcore.xr8c5_q)={vssa_guess} v(xdut.xcore.xr8c5_qb)={vdd} v(xdut.xcore.xr8c6_q)={vdd} v(xdut.xcore.xr8c6_qb)={vssa_guess} v(xdut.xcore.xr8c7_q)={vssa_guess} v(xdut.xcore.xr8c7_qb)={vdd}
+ v(xdut.xcore.xr8c8_q)={vdd} v(xdut.xcore.xr8c8_qb)={vssa_guess} v(xdut.xcore.xr8c9_q)={vssa_guess} v(xdut.xcore.xr8c9_qb)={vdd} v(xdut.xcore.xr8c10_q)={vdd} v(xdut.xcore.xr8c10_qb)={vssa_guess} v(xdut.xcore.xr8c11_q)={vssa_guess} v(xdut.xcore.xr8c11_qb)={vdd}
+ v(xdut.xcore.xr8c12_q)={vdd} v(xdut.xcore.xr8c12_qb)={vssa_guess} v(xdut.xcore.xr8c13_q)={vssa_guess} v(xdut.xcore.xr8c13_qb)={vdd} v(xdut.xcore.xr8c14_q)={vdd} v(xdut.xcore.xr8c14_qb)={vssa_guess} v(xdut.xcore.xr8c15_q)={vssa_guess} v(xdut.xcore.xr8c15_qb)={vdd}
.ic v(xdut.xcore.xr9c0_q)={vssa_guess} v(xdut.xcore.xr9c0_qb)={vdd} v(xdut.xcore.xr9c1_q)={vdd} v(xdut.xcore.xr9c1_qb)={vssa_guess} v(xdut.xcore.xr9c2_q)={vssa_guess} v(xdut.xcore.xr9c2_qb)={vdd} v(xdut.xcore.xr9c3_q)={vdd} v(xdut.xcore.xr9c3_qb)={vssa_guess}
+ v(xdut.xcore.xr9c4_q)={vssa_guess} v(xdut.xcore.xr9c4_qb)={vdd} v(xdut.xcore.xr9c5_q)={vdd} v(xdut.xcore.xr9c5_qb)={vssa_guess} v(xdut.xcore.xr9c6_q)={vssa_guess} v(xdut.xcore.xr9c6_qb)={vdd} v(xdut.xcore.xr9c7_q)={vdd} v(xdut.xcore.xr9c7_qb)={vssa_guess}
+ v(xdut.xcore.xr9c8_q)={vssa_guess} v(xdut.xcore.xr9c8_qb)={vdd} v(xdut.xcore.xr9c9_q)={vdd} v(xdut.xcore.xr9c9_qb)={vssa_guess} v(xdut.xcore.xr9c10_q)={vssa_guess} v(xdut.xcore.xr9c10_qb)={vdd} v(xdut.xcore.xr9c11_q)={vdd} v(xdut.xcore.xr9c11_qb)={vssa_guess}
+ v(xdut.xcore.xr9c12_q)={vssa_guess} v(xdut.xcore.xr9c12_qb)={vdd} v(xdut.xcore.xr9c13_q)={vdd} v(xdut.xcore.xr9c13_qb)={vssa_guess} v(xdut.xcore.xr9c14_q)={vssa_guess} v(xdut.xcore.xr9c14_qb)={vdd} v(xdut.xcore.xr9c15_q)={vdd} v(xdut.xcore.xr9c15_qb)={vssa_guess}
.ic v(xdut.xcore.xr10c0_q)={vdd} v(xdut.xcore.xr10c0_qb)={vssa_guess} v(xdut.xcore.xr10c1_q)={vssa_guess} v(xdut.xcore.xr10c1_qb)={vdd} v(xdut.xcore.xr10c2_q)={vdd} v(xdut.xcore.xr10c2_qb)={vssa_guess} v(xdut.xcore.xr10c3_q)={vssa_guess} v(xdut.xcore.xr10c3_qb)={vdd}
+ v(xdut.xcore.xr10c4_q)={vdd} v(xdut.xcore.xr10c4_qb)={vssa_guess} v(xdut.xcore.xr10c5_q)={vssa_guess} v(xdut.xcore.xr10c5_qb)={vdd} v(xdut.xcore.xr10c6_q)={vdd} v(xdut.xcore.xr10c6_qb)={vssa_guess} v(xdut.xcore.xr10c7_q)={vssa_guess} v(xdut.xcore.xr10c7_qb)={vdd}
+ v(xdut.xcore.xr10c8_q)={vdd} v(xdut.xcore.xr10c8_qb)={vssa_guess} v(xdut.xcore.xr10c9_q)={vssa_guess} v(xdut.xcore.xr10c9_qb)={vdd} v(xdut.xcore.xr10c10_q)={vdd} v(xdut.xcore.xr10c10_qb)={vssa_guess} v(xdut.xcore.xr10c11_q)={vssa_guess} v(xdut.xcore.xr10c11_qb)={vdd}
+ v(xdut.xcore.xr10c12_q)={vdd} v(xdut.xcore.xr10c12_qb)={vssa_guess} v(xdut.xcore.xr10c13_q)={vssa_guess} v(xdut.xcore.xr10c13_qb)={vdd} v(xdut.xcore.xr10c14_q)={vdd} v(xdut.xcore.xr10c14_qb)={vssa_guess} v(xdut.xcore.xr10c15_q)={vssa_guess} v(xdut.xcore.xr10c15_qb)={vdd}
.ic v(xdut.xcore.xr11c0_q)={vssa_guess} v(xdut.xcore.xr11c0_qb)={vdd} v(xdut.xcore.xr11c1_q)={vdd} v(xdut.xcore.xr11c1_qb)={vssa_guess} v(xdut.xcore.xr11c2_q)={vssa_guess} v(xdut.xcore.xr11c2_qb)={vdd} v(xdut.xcore.xr11c3_q)={vdd} v(xdut.xcore.xr11c3_qb)={vssa_guess}
+ v(xdut.xcore.xr11c4_q)={vssa_guess} v(xdut.xcore.xr11c4_qb)={vdd} v(xdut.xcore.xr11c5_q)={vdd} v(xdut.xcore.xr11c5_qb)={vssa_guess} v(xdut.xcore.xr11c6_q)={vssa_guess} v(xdut.xcore.xr11c6_qb)={vdd} v(xdut.xcore.xr11c7_q)={vdd} v(xdut.xcore.xr11c7_qb)={vssa_guess}
+ v(xdut.xcore.xr11c8_q)={vssa_guess} v(xdut.xcore.xr11c8_qb)={vdd} v(xdut.xcore.xr11c9_q)={vdd} v(xdut.xcore.xr11c9_qb)={vssa_guess} v(xdut.xcore.xr11c10_q)={vssa_guess} v(xdut.xcore.xr11c10_qb)={vdd} v(xdut.xcore.xr11c11_q)={vdd} v(xdut.xcore.xr11c11_qb)={vssa_guess}
+ v(xdut.xcore.xr11c12_q)={vssa_guess} v(xdut.xcore.xr11c12_qb)={vdd} v(xdut.xcore.xr11c13_q)={vdd} v(xdut.xcore.xr11c13_qb)={vssa_guess} v(xdut.xcore.xr11c14_q)={vssa_guess} v(xdut.xcore.xr11c14_qb)={vdd} v(xdut.xcore.xr11c15_q)={vdd} v(xdut.xcore.xr11c15_qb)={vssa_guess}
.ic v(xdut.xcore.xr12c0_q)={vdd} v(xdut.xcore.xr12c0_qb)={vssa_guess} v(xdut.xcore.xr12c1_q)={vssa_guess} v(xdut.xcore.xr12c1_qb)={vdd} v(xdut.xcore.xr12c2_q)={vdd} v(xdut.xcore.xr12c2_qb)={vssa_guess} v(xdut.xcore.xr12c3_q)={vssa_guess} v(xdut.xcore.xr12c3_qb)={vdd}
+ v(xdut.xcore.xr12c4_q)={vdd} v(xdut.xcore.xr12c4_qb)={vssa_guess} v(xdut.xcore.xr12c5_q)={vssa_guess} v(xdut.xcore.xr12c5_qb)={vdd} v(xdut.xcore.xr12c6_q)={vdd} v(xdut.xcore.xr12c6_qb)={vssa_guess} v(xdut.xcore.xr12c7_q)={vssa_guess} v(xdut.xcore.xr12c7_qb)={vdd}
+ v(xdut.xcore.xr12c8_q)={vdd} v(xdut.xcore.xr12c8_qb)={vssa_guess} v(xdut.xcore.xr12c9_q)={vssa_guess} v(xdut.xcore.xr12c9_qb)={vdd} v(xdut.xcore.xr12c10_q)={vdd} v(xdut.xcore.xr12c10_qb)={vssa_guess} v(xdut.xcore.xr12c11_q)={vssa_guess} v(xdut.xcore.xr12c11_qb)={vdd}
+ v(xdut.xcore.xr12c12_q)={vdd} v(xdut.xcore.xr12c12_qb)={vssa_guess} v(xdut.xcore.xr12c13_q)={vssa_guess} v(xdut.xcore.xr12c13_qb)={vdd} v(xdut.xcore.xr12c14_q)={vdd} v(xdut.xcore.xr12c14_qb)={vssa_guess} v(xdut.xcore.xr12c15_q)={vssa_guess} v(xdut.xcore.xr12c15_qb)={vdd}
.ic v(xdut.xcore.xr13c0_q)={vssa_guess} v(xdut.xcore.xr13c0_qb)={vdd} v(xdut.xcore.xr13c1_q)={vdd} v(xdut.xcore.xr13c1_qb)={vssa_guess} v(xdut.xcore.xr13c2_q)={vssa_guess} v(xdut.xcore.xr13c2_qb)={vdd} v(xdut.xcore.xr13c3_q)={vdd} v(xdut.xcore.xr13c3_qb)={vssa_guess}
+ v(xdut.xcore.xr13c4_q)={vssa_guess} v(xdut.xcore.xr13c4_qb)={vdd} v(xdut.xcore.xr13c5_q)={vdd} v(xdut.xcore.xr13c5_qb)={vssa_guess} v(xdut.xcore.xr13c6_q)={vssa_guess} v(xdut.xcore.xr13c6_qb)={vdd} v(xdut.xcore.xr13c7_q)={vdd} v(xdut.xcore.xr13c7_qb)={vssa_guess}
+ v(xdut.xcore.xr13c8_q)={vssa_guess} v(xdut.xcore.xr13c8_qb)={vdd} v(xdut.xcore.xr13c9_q)={vdd} v(xdut.xcore.xr13c9_qb)={vssa_guess} v(xdut.xcore.xr13c10_q)={vssa_guess} v(xdut.xcore.xr13c10_qb)={vdd} v(xdut.xcore.xr13c11_q)={vdd} v(xdut.xcore.xr13c11_qb)={vssa_guess}
+ v(xdut.xcore.xr13c12_q)={vssa_guess} v(xdut.xcore.xr13c12_qb)={vdd} v(xdut.xcore.xr13c13_q)={vdd} v(xdut.xcore.xr13c13_qb)={vssa_guess} v(xdut.xcore.xr13c14_q)={vssa_guess} v(xdut.xcore.xr13c14_qb)={vdd} v(xdut.xcore.xr13c15_q)={vdd} v(xdut.xcore.xr13c15_qb)={vssa_guess}
.ic v(xdut.xcore.xr14c0_q)={vdd} v(xdut.xcore.xr14c0_qb)={vssa_guess} v(xdut.xcore.xr14c1_q)={vssa_guess} v(xdut.xcore.xr14c1_qb)={vdd} v(xdut.xcore.xr14c2_q)={vdd} v(xdut.xcore.xr14c2_qb)={vssa_guess} v(xdut.xcore.xr14c3_q)={vssa_guess} v(xdut.xcore.xr14c3_qb)={vdd}
+ v(xdut.xcore.xr14c4_q)={vdd} v(xdut.xcore.xr14c4_qb)={vssa_guess} v(xdut.xcore.xr14c5_q)={vssa_guess} v(xdut.xcore.xr14c5_qb)={vdd} v(xdut.xcore.xr14c6_q)={vdd} v(xdut.xcore.xr14c6_qb)={vssa_guess} v(xdut.xcore.xr14c7_q)={vssa_guess} v(xdut.xcore.xr14c7_qb)={vdd}
+ v(xdut.xcore.xr14c8_q)={vdd} v(xdut.xcore.xr14c8_qb)={vssa_guess} v(xdut.xcore.xr14c9_q)={vssa_guess} v(xdut.xcore.xr14c9_qb)={vdd} v(xdut.xcore.xr14c10_q)={vdd} v(xdut.xcore.xr14c10_qb)={vssa_guess} v(xdut.xcore.xr14c11_q)={vssa_guess} v(xdut.xcore.xr14c11_qb)={vdd}
+ v(xdut.xcore.xr14c12_q)={vdd} v(xdut.xcore.xr14c12_qb)={vssa_guess} v(xdut.xcore.xr14c13_q)={vssa_guess} v(xdut.xcore.xr14c13_qb)={vdd} v(xdut.xcore.xr14c14_q)={vdd} v(xdut.xcore.xr14c14_qb)={vssa_guess} v(xdut.xcore.xr14c15_q)={vssa_guess} v(xdut.xcore.xr14c15_qb)={vdd}
.ic v(xdut.xcore.xr15c0_q)={vssa_guess} v(xdut.xcore.xr15c0_qb)={vdd} v(xdut.xcore.xr15c1_q)={vdd} v(xdut.xcore.xr15c1_qb)={vssa_guess} v(xdut.xcore.xr15c2_q)={vssa_guess} v(xdut.xcore.xr15c2_qb)={vdd} v(xdut.xcore.xr15c3_q)={vdd} v(xdut.xcore.xr15c3_qb)={vssa_guess}
+ v(xdut.xcore.xr15c4_q)={vssa_guess} v(xdut.xcore.xr15c4_qb)={vdd} v(xdut.xcore.xr15c5_q)={vdd} v(xdut.xcore.xr15c5_qb)={vssa_guess} v(xdut.xcore.xr15c6_q)={vssa_guess} v(xdut.xcore.xr15c6_qb)={vdd} v(xdut.xcore.xr15c7_q)={vdd} v(xdut.xcore.xr15c7_qb)={vssa_guess}
+ v(xdut.xcore.xr15c8_q)={vssa_guess} v(xdut.xcore.xr15c8_qb)={vdd} v(xdut.xcore.xr15c9_q)={vdd} v(xdut.xcore.xr15c9_qb)={vssa_guess} v(xdut.xcore.xr15c10_q)={vssa_guess} v(xdut.xcore.xr15c10_qb)={vdd} v(xdut.xcore.xr15c11_q)={vdd} v(xdut.xcore.xr15c11_qb)={vssa_guess}
+ v(xdut.xcore.xr15c12_q)={vssa_guess} v(xdut.xcore.xr15c12_qb)={vdd} v(xdut.xcore.xr15c13_q)={vdd} v(xdut.xcore.xr15c13_qb)={vssa_guess} v(xdut.xcore.xr15c14_q)={vssa_guess} v(xdut.xcore.xr15c14_qb)={vdd} v(xdut.xcore.xr15c15_q)={vdd} v(xdut.xcore.xr15c15_qb)={vssa_guess}
.else
.ic v(xdut.xcore.xr0c0.q)={vdd} v(xdut.xcore.xr0c0.qb)={vssa_guess} v(xdut.xcore.xr0c1.q)={vssa_guess} v(xdut.xcore.xr0c1.qb)={vdd} v(xdut.xcore.xr0c2.q)={vdd} v(xdut.xcore.xr0c2.qb)={vssa_guess} v(xdut.xcore.xr0c3.q)={vssa_guess} v(xdut.xcore.xr0c3.qb)={vdd}
+ v(xdut.xcore.xr0c4.q)={vdd} v(xdut.xcore.xr0c4.qb)={vssa_guess} v(xdut.xcore.xr0c5.q)={vssa_guess} v(xdut.xcore.xr0c5.qb)={vdd} v(xdut.xcore.xr0c6.q)={vdd} v(xdut.xcore.xr0c6.qb)={vssa_guess} v(xdut.xcore.xr0c7.q)={vssa_guess} v(xdut.xcore.xr0c7.qb)={vdd}
+ v(xdut.xcore.xr0c8.q)={vdd} v(xdut.xcore.xr0c8.qb)={vssa_guess} v(xdut.xcore.xr0c9.q)={vssa_guess} v(xdut.xcore.xr0c9.qb)={vdd} v(xdut.xcore.xr0c10.q)={vdd} v(xdut.xcore.xr0c10.qb)={vssa_guess} v(xdut.xcore.xr0c11.q)={vssa_guess} v(xdut.xcore.xr0c11.qb)={vdd}
+ v(xdut.xcore.xr0c12.q)={vdd} v(xdut.xcore.xr0c12.qb)={vssa_guess} v(xdut.xcore.xr0c13.q)={vssa_guess} v(xdut.xcore.xr0c13.qb)={vdd} v(xdut.xcore.xr0c14.q)={vdd} v(xdut.xcore.xr0c14.qb)={vssa_guess} v(xdut.xcore.xr0c15.q)={vssa_guess} v(xdut.xcore.xr0c15.qb)={vdd}
.ic v(xdut.xcore.xr1c0.q)={vssa_guess} v(xdut.xcore.xr1c0.qb)={vdd} v(xdut.xcore.xr1c1.q)={vdd} v(xdut.xcore.xr1c1.qb)={vssa_guess} v(xdut.xcore.xr1c2.q)={vssa_guess} v(xdut.xcore.xr1c2.qb)={vdd} v(xdut.xcore.xr1c3.q)={vdd} v(xdut.xcore.xr1c3.qb)={vssa_guess}
+ v(xdut.xcore.xr1c4.q)={vssa_guess} v(xdut.xcore.xr1c4.qb)={vdd} v(xdut.xcore.xr1c5.q)={vdd} v(xdut.xcore.xr1c5.qb)={vssa_guess} v(xdut.xcore.xr1c6.q)={vssa_guess} v(xdut.xcore.xr1c6.qb)={vdd} v(xdut.xcore.xr1c7.q)={vdd} v(xdut.xcore.xr1c7.qb)={vssa_guess}
+ v(xdut.xcore.xr1c8.q)={vssa_guess} v(xdut.xcore.xr1c8.qb)={vdd} v(xdut.xcore.xr1c9.q)={vdd} v(xdut.xcore.xr1c9.qb)={vssa_guess} v(xdut.xcore.xr1c10.q)={vssa_guess} v(xdut.xcore.xr1c10.qb)={vdd} v(xdut.xcore.xr1c11.q)={vdd} v(xdut.xcore.xr1c11.qb)={vssa_guess}
+ v(xdut.xcore.xr1c12.q)={vssa_guess} v(xdut.xcore.xr1c12.qb)={vdd} v(xdut.xcore.xr1c13.q)={vdd} v(xdut.xcore.xr1c13.qb)={vssa_guess} v(xdut.xcore.xr1c14.q)={vssa_guess} v(xdut.xcore.xr1c14.qb)={vdd} v(xdut.xcore.xr1c15.q)={vdd} v(xdut.xcore.xr1c15.qb)={vssa_guess}
.ic v(xdut.xcore.xr2c0.q)={vdd} v(xdut.xcore.xr2c0.qb)={vssa_guess} v(xdut.xcore.xr2c1.q)={vssa_guess} v(xdut.xcore.xr2c1.qb)={vdd} v(xdut.xcore.xr2c2.q)={vdd} v(xdut.xcore.xr2c2.qb)={vssa_guess} v(xdut.xcore.xr2c3.q)={vssa_guess} v(xdut.xcore.xr2c3.qb)={vdd}
+ v(xdut.xcore.xr2c4.q)={vdd} v(xdut.xcore.xr2c4.qb)={vssa_guess} v(xdut.xcore.xr2c5.q)={vssa_guess} v(xdut.xcore.xr2c5.qb)={vdd} v(xdut.xcore.xr2c6.q)={vdd} v(xdut.xcore.xr2c6.qb)={vssa_guess} v(xdut.xcore.xr2c7.q)={vssa_guess} v(xdut.xcore.xr2c7.qb)={vdd}
+ v(xdut.xcore.xr2c8.q)={vdd} v(xdut.xcore.xr2c8.qb)={vssa_guess} v(xdut.xcore.xr2c9.q)={vssa_guess} v(xdut.xcore.xr2c9.qb)={vdd} v(xdut.xcore.xr2c10.q)={vdd} v(xdut.xcore.xr2c10.qb)={vssa_guess} v(xdut.xcore.xr2c11.q)={vssa_guess} v(xdut.xcore.xr2c11.qb)={vdd}
+ v(xdut.xcore.xr2c12.q)={vdd} v(xdut.xcore.xr2c12.qb)={vssa_guess} v(xdut.xcore.xr2c13.q)={vssa_guess} v(xdut.xcore.xr2c13.qb)={vdd} v(xdut.xcore.xr2c14.q)={vdd} v(xdut.xcore.xr2c14.qb)={vssa_guess} v(xdut.xcore.xr2c15.q)={vssa_guess} v(xdut.xcore.xr2c15.qb)={vdd}
.ic v(xdut.xcore.xr3c0.q)={vssa_guess} v(xdut.xcore.xr3c0.qb)={vdd} v(xdut.xcore.xr3c1.q)={vdd} v(xdut.xcore.xr3c1.qb)={vssa_guess} v(xdut.xcore.xr3c2.q)={vssa_guess} v(xdut.xcore.xr3c2.qb)={vdd} v(xdut.xcore.xr3c3.q)={vdd} v(xdut.xcore.xr3c3.qb)={vssa_guess}
+ v(xdut.xcore.xr3c4.q)={vssa_guess} v(xdut.xcore.xr3c4.qb)={vdd} v(xdut.xcore.xr3c5.q)={vdd} v(xdut.xcore.xr3c5.qb)={vssa_guess} v(xdut.xcore.xr3c6.q)={vssa_guess} v(xdut.xcore.xr3c6.qb)={vdd} v(xdut.xcore.xr3c7.q)={vdd} v(xdut.xcore.xr3c7.qb)={vssa_guess}
+ v(xdut.xcore.xr3c8.q)={vssa_guess} v(xdut.xcore.xr3c8.qb)={vdd} v(xdut.xcore.xr3c9.q)={vdd} v(xdut.xcore.xr3c9.qb)={vssa_guess} v(xdut.xcore.xr3c10.q)={vssa_guess} v(xdut.xcore.xr3c10.qb)={vdd} v(xdut.xcore.xr3c11.q)={vdd} v(xdut.xcore.xr3c11.qb)={vssa_guess}
+ v(xdut.xcore.xr3c12.q)={vssa_guess} v(xdut.xcore.xr3c12.qb)={vdd} v(xdut.xcore.xr3c13.q)={vdd} v(xdut.xcore.xr3c13.qb)={vssa_guess} v(xdut.xcore.xr3c14.q)={vssa_guess} v(xdut.xcore.xr3c14.qb)={vdd} v(xdut.xcore.xr3c15.q)={vdd} v(xdut.xcore.xr3c15.qb)={vssa_guess}
.ic v(xdut.xcore.xr4c0.q)={vdd} v(xdut.xcore.xr4c0.qb)={vssa_guess} v(xdut.xcore.xr4c1.q)={vssa_guess} v(xdut.xcore.xr4c1.qb)={vdd} v(xdut.xcore.xr4c2.q)={vdd} v(xdut.xcore.xr4c2.qb)={vssa_guess} v(xdut.xcore.xr4c3.q)={vssa_guess} v(xdut.xcore.xr4c3.qb)={vdd}
+ v(xdut.xcore.xr4c4.q)={vdd} v(xdut.xcore.xr4c4.qb)={vssa_guess} v(xdut.xcore.xr4c5.q)={vssa_guess} v(xdut.xcore.xr4c5.qb)={vdd} v(xdut.xcore.xr4c6.q)={vdd} v(xdut.xcore.xr4c6.qb)={vssa_guess} v(xdut.xcore.xr4c7.q)={vssa_guess} v(xdut.xcore.xr4c7.qb)={vdd}
+ v(xdut.xcore.xr4c8.q)={vdd} v(xdut.xcore.xr4c8.qb)={vssa_guess} v(xdut.xcore.xr4c9.q)={vssa_guess} v(xdut.xcore.xr4c9.qb)={vdd} v(xdut.xcore.xr4c10.q)={vdd} v(xdut.xcore.xr4c10.qb)={vssa_guess} v(xdut.xcore.xr4c11.q)={vssa_guess} v(xdut.xcore.xr4c11.qb)={vdd}
+ v(xdut.xcore.xr4c12.q)={vdd} v(xdut.xcore.xr4c12.qb)={vssa_guess} v(xdut.xcore.xr4c13.q)={vssa_guess} v(xdut.xcore.xr4c13.qb)={vdd} v(xdut.xcore.xr4c14.q)={vdd} v(xdut.xcore.xr4c14.qb)={vssa_guess} v(xdut.xcore.xr4c15.q)={vssa_guess} v(xdut.xcore.xr4c15.qb)={vdd}
.ic v(xdut.xcore.xr5c0.q)={vssa_guess} v(xdut.xcore.xr5c0.qb)={vdd} v(xdut.xcore.xr5c1.q)={vdd} v(xdut.xcore.xr5c1.qb)={vssa_guess} v(xdut.xcore.xr5c2.q)={vssa_guess} v(xdut.xcore.xr5c2.qb)={vdd} v(xdut.xcore.xr5c3.q)={vdd} v(xdut.xcore.xr5c3.qb)={vssa_guess}
+ v(xdut.xcore.xr5c4.q)={vssa_guess} v(xdut.xcore.xr5c4.qb)={vdd} v(xdut.xcore.xr5c5.q)={vdd} v(xdut.xcore.xr5c5.qb)={vssa_guess} v(xdut.xcore.xr5c6.q)={vssa_guess} v(xdut.xcore.xr5c6.qb)={vdd} v(xdut.xcore.xr5c7.q)={vdd} v(xdut.xcore.xr5c7.qb)={vssa_guess}
+ v(xdut.xcore.xr5c8.q)={vssa_guess} v(xdut.xcore.xr5c8.qb)={vdd} v(xdut.xcore.xr5c9.q)={vdd} v(xdut.xcore.xr5c9.qb)={vssa_guess} v(xdut.xcore.xr5c10.q)={vssa_guess} v(xdut.xcore.xr5c10.qb)={vdd} v(xdut.xcore.xr5c11.q)={vdd} v(xdut.xcore.xr5c11.qb)={vssa_guess}
+ v(xdut.xcore.xr5c12.q)={vssa_guess} v(xdut.xcore.xr5c12.qb)={vdd} v(xdut.xcore.xr5c13.q)={vdd} v(xdut.xcore.xr5c13.qb)={vssa_guess} v(xdut.xcore.xr5c14.q)={vssa_guess} v(xdut.xcore.xr5c14.qb)={vdd} v(xdut.xcore.xr5c15.q)={vdd} v(xdut.xcore.xr5c15.qb)={vssa_guess}
.ic v(xdut.xcore.xr6c0.q)={vdd} v(xdut.xcore.xr6c0.qb)={vssa_guess} v(xdut.xcore.xr6c1.q)={vssa_guess} v(xdut.xcore.xr6c1.qb)={vdd} v(xdut.xcore.xr6c2.q)={vdd} v(xdut.xcore.xr6c2.qb)={vssa_guess} v(xdut.xcore.xr6c3.q)={vssa_guess} v(xdut.xcore.xr6c3.qb)={vdd}
+ v(xdut.xcore.xr6c4.q)={vdd} v(xdut.xcore.xr6c4.qb)={vssa_guess} v(xdut.xcore.xr6c5.q)={vssa_guess} v(xdut.xcore.xr6c5.qb)={vdd} v(xdut.xcore.xr6c6.q)={vdd} v(xdut.xcore.xr6c6.qb)={vssa_guess} v(xdut.xcore.xr6c7.q)={vssa_guess} v(xdut.xcore.xr6c7.qb)={vdd}
+ v(xdut.xcore.xr6c8.q)={vdd} v(xdut.xcore.xr6c8.qb)={vssa_guess} v(xdut.xcore.xr6c9.q)={vssa_guess} v(xdut.xcore.xr6c9.qb)={vdd} v(xdut.xcore.xr6c10.q)={vdd} v(xdut.xcore.xr6c10.qb)={vssa_guess} v(xdut.xcore.xr6c11.q)={vssa_guess} v(xdut.xcore.xr6c11.qb)={vdd}
+ v(xdut.xcore.xr6c12.q)={vdd} v(xdut.xcore.xr6c12.qb)={vssa_guess} v(xdut.xcore.xr6c13.q)={vssa_guess} v(xdut.xcore.xr6c13.qb)={vdd} v(xdut.xcore.xr6c14.q)={vdd} v(xdut.xcore.xr6c14.qb)={vssa_guess} v(xdut.xcore.xr6c15.q)={vssa_guess} v(xdut.xcore.xr6c15.qb)={vdd}
.ic v(xdut.xcore.xr7c0.q)={vssa_guess} v(xdut.xcore.xr7c0.qb)={vdd} v(xdut.xcore.xr7c1.q)={vdd} v(xdut.xcore.xr7c1.qb)={vssa_guess} v(xdut.xcore.xr7c2.q)={vssa_guess} v(xdut.xcore.xr7c2.qb)={vdd} v(xdut.xcore.xr7c3.q)={vdd} v(xdut.xcore.xr7c3.qb)={vssa_guess}
+ v(xdut.xcore.xr7c4.q)={vssa_guess} v(xdut.xcore.xr7c4.qb)={vdd} v(xdut.xcore.xr7c5.q)={vdd} v(xdut.xcore.xr7c5.qb)={vssa_guess} v(xdut.xcore.xr7c6.q)={vssa_guess} v(xdut.xcore.xr7c6.qb)={vdd} v(xdut.xcore.xr7c7.q)={vdd} v(xdut.xcore.xr7c7.qb)={vssa_guess}
+ v(xdut.xcore.xr7c8.q)={vssa_guess} v(xdut.xcore.xr7c8.qb)={vdd} v(xdut.xcore.xr7c9.q)={vdd} v(xdut.xcore.xr7c9.qb)={vssa_guess} v(xdut.xcore.xr7c10.q)={vssa_guess} v(xdut.xcore.xr7c10.qb)={vdd} v(xdut.xcore.xr7c11.q)={vdd} v(xdut.xcore.xr7c11.qb)={vssa_guess}
+ v(xdut.xcore.xr7c12.q)={vssa_guess} v(xdut.xcore.xr7c12.qb)={vdd} v(xdut.xcore.xr7c13.q)={vdd} v(xdut.xcore.xr7c13.qb)={vssa_guess} v(xdut.xcore.xr7c14.q)={vssa_guess} v(xdut.xcore.xr7c14.qb)={vdd} v(xdut.xcore.xr7c15.q)={vdd} v(xdut.xcore.xr7c15.qb)={vssa_guess}
.ic v(xdut.xcore.xr8c0.q)={vdd} v(xdut.xcore.xr8c0.qb)={vssa_guess} v(xdut.xcore.xr8c1.q)={vssa_guess} v(xdut.xcore.xr8c1.qb)={vdd} v(xdut.xcore.xr8c2.q)={vdd} v(xdut.xcore.xr8c2.qb)={vssa_guess} v(xdut.xcore.xr8c3.q)={vssa_guess} v(xdut.xcore.xr8c3.qb)={vdd}
+ v(xdut.xcore.xr8c4.q)={vdd} v(xdut.xcore.xr8c4.qb)={vssa_guess} v(xdut.xcore.xr8c5.q)={vssa_guess} v(xdut.xcore.xr8c5.qb)={vdd} v(xdut.xcore.xr8c6.q)={vdd} v(xdut.xcore.xr8c6.qb)={vssa_guess} v(xdut.xcore.xr8c7.q)={vssa_guess} v(xdut.xcore.xr8c7.qb)={vdd}
+ v(xdut.xcore.xr8c8.q)={vdd} v(xdut.xcore.xr8c8.qb)={vssa_guess} v(xdut.xcore.xr8c9.q)={vssa_guess} v(xdut.xcore.xr8c9.qb)={vdd} v(xdut.xcore.xr8c10.q)={vdd} v(xdut.xcore.xr8c10.qb)={vssa_guess} v(xdut.xcore.xr8c11.q)={vssa_guess} v(xdut.xcore.xr8c11.qb)={vdd}
+ v(xdut.xcore.xr8c12.q)={vdd} v(xdut.xcore.xr8c12.qb)={vssa_guess} v(xdut.xcore.xr8c13.q)={vssa_guess} v(xdut.xcore.xr8c13.qb)={vdd} v(xdut.xcore.xr8c14.q)={vdd} v(xdut.xcore.xr8c14.qb)={vssa_guess} v(xdut.xcore.xr8c15.q)={vssa_guess} v(xdut.xcore.xr8c15.qb)={vdd}
.ic v(xdut.xcore.xr9c0.q)={vssa_guess} v(xdut.xcore.xr9c0.qb)={vdd} v(xdut.xcore.xr9c1.q)={vdd} v(xdut.xcore.xr9c1.qb)={vssa_guess} v(xdut.xcore.xr9c2.q)={vssa_guess} v(xdut.xcore.xr9c2.qb)={vdd} v(xdut.xcore.xr9c3.q)={vdd} v(xdut.xcore.xr9c3.qb)={vssa_guess}
+ v(xdut.xcore.xr9c4.q)={vssa_guess} v(xdut.xcore.xr9c4.qb)={vdd} v(xdut.xcore.xr9c5.q)={vdd} v(xdut.xcore.xr9c5.qb)={vssa_guess} v(xdut.xcore.xr9c6.q)={vssa_guess} v(xdut.xcore.xr9c6.qb)={vdd} v(xdut.xcore.xr9c7.q)={vdd} v(xdut.xcore.xr9c7.qb)={vssa_guess}
+ v(xdut.xcore.xr9c8.q)={vssa_guess} v(xdut.xcore.xr9c8.qb)={vdd} v(xdut.xcore.xr9c9.q)={vdd} v(xdut.xcore.xr9c9.qb)={vssa_guess} v(xdut.xcore.xr9c10.q)={vssa_guess} v(xdut.xcore.xr9c10.qb)={vdd} v(xdut.xcore.xr9c11.q)={vdd} v(xdut.xcore.xr9c11.qb)={vssa_guess}
+ v(xdut.xcore.xr9c12.q)={vssa_guess} v(xdut.xcore.xr9c12.qb)={vdd} v(xdut.xcore.xr9c13.q)={vdd} v(xdut.xcore.xr9c13.qb)={vssa_guess} v(xdut.xcore.xr9c14.q)={vssa_guess} v(xdut.xcore.xr9c14.qb)={vdd} v(xdut.xcore.xr9c15.q)={vdd} v(xdut.xcore.xr9c15.qb)={vssa_guess}
.ic v(xdut.xcore.xr10c0.q)={vdd} v(xdut.xcore.xr10c0.qb)={vssa_guess} v(xdut.xcore.xr10c1.q)={vssa_guess} v(xdut.xcore.xr10c1.qb)={vdd} v(xdut.xcore.xr10c2.q)={vdd} v(xdut.xcore.xr10c2.qb)={vssa_guess} v(xdut.xcore.xr10c3.q)={vssa_guess} v(xdut.xcore.xr10c3.qb)={vdd}
+ v(xdut.xcore.xr10c4.q)={vdd} v(xdut.xcore.xr10c4.qb)={vssa_guess} v(xdut.xcore.xr10c5.q)={vssa_guess} v(xdut.xcore.xr10c5.qb)={vdd} v(xdut.xcore.xr10c6.q)={vdd} v(xdut.xcore.xr10c6.qb)={vssa_guess} v(xdut.xcore.xr10c7.q)={vssa_guess} v(xdut.xcore.xr10c7.qb)={vdd}
+ v(xdut.xcore.xr10c8.q)={vdd} v(xdut.xcore.xr10c8.qb)={vssa_guess} v(xdut.xcore.xr10c9.q)={vssa_guess} v(xdut.xcore.xr10c9.qb)={vdd} v(xdut.xcore.xr10c10.q)={vdd} v(xdut.xcore.xr10c10.qb)={vssa_guess} v(xdut.xcore.xr10c11.q)={vssa_guess} v(xdut.xcore.xr10c11.qb)={vdd}
+ v(xdut.xcore.xr10c12.q)={vdd} v(xdut.xcore.xr10c12.qb)={vssa_guess} v(xdut.xcore.xr10c13.q)={vssa_guess} v(xdut.xcore.xr10c13.qb)={vdd} v(xdut.xcore.xr10c14.q)={vdd} v(xdut.xcore.xr10c14.qb)={vssa_guess} v(xdut.xcore.xr10c15.q)={vssa_guess} v(xdut.xcore.xr10c15.qb)={vdd}
.ic v(xdut.xcore.xr11c0.q)={vssa_guess} v(xdut.xcore.xr11c0.qb)={vdd} v(xdut.xcore.xr11c1.q)={vdd} v(xdut.xcore.xr11c1.qb)={vssa_guess} v(xdut.xcore.xr11c2.q)={vssa_guess} v(xdut.xcore.xr11c2.qb)={vdd} v(xdut.xcore.xr11c3.q)={vdd} v(xdut.xcore.xr11c3.qb)={vssa_guess}
+ v(xdut.xcore.xr11c4.q)={vssa_guess} v(xdut.xcore.xr11c4.qb)={vdd} v(xdut.xcore.xr11c5.q)={vdd} v(xdut.xcore.xr11c5.qb)={vssa_guess} v(xdut.xcore.xr11c6.q)={vssa_guess} v(xdut.xcore.xr11c6.qb)={vdd} v(xdut.xcore.xr11c7.q)={vdd} v(xdut.xcore.xr11c7.qb)={vssa_guess}
+ v(xdut.xcore.xr11c8.q)={vssa_guess} v(xdut.xcore.xr11c8.qb)={vdd} v(xdut.xcore.xr11c9.q)={vdd} v(xdut.xcore.xr11c9.qb)={vssa_guess} v(xdut.xcore.xr11c10.q)={vssa_guess} v(xdut.xcore.xr11c10.qb)={vdd} v(xdut.xcore.xr11c11.q)={vdd} v(xdut.xcore.xr11c11.qb)={vssa_guess}
+ v(xdut.xcore.xr11c12.q)={vssa_guess} v(xdut.xcore.xr11c12.qb)={vdd} v(xdut.xcore.xr11c13.q)={vdd} v(xdut.xcore.xr11c13.qb)={vssa_guess} v(xdut.xcore.xr11c14.q)={vssa_guess} v(xdut.xcore.xr11c14.qb)={vdd} v(xdut.xcore.xr11c15.q)={vdd} v(xdut.xcore.xr11c15.qb)={vssa_guess}
.ic v(xdut.xcore.xr12c0.q)={vdd} v(xdut.xcore.xr12c0.qb)={vssa_guess} v(xdut.xcore.xr12c1.q)={vssa_guess} v(xdut.xcore.xr12c1.qb)={vdd} v(xdut.xcore.xr12c2.q)={vdd} v(xdut.xcore.xr12c2.qb)={vssa_guess} v(xdut.xcore.xr12c3.q)={vssa_guess} v(xdut.xcore.xr12c3.qb)={vdd}
+ v(xdut.xcore.xr12c4.q)={vdd} v(xdut.xcore.xr12c4.qb)={vssa_guess} v(xdut.xcore.xr12c5.q)={vssa_guess} v(xdut.xcore.xr12c5.qb)={vdd} v(xdut.xcore.xr12c6.q)={vdd} v(xdut.xcore.xr12c6.qb)={vssa_guess} v(xdut.xcore.xr12c7.q)={vssa_guess} v(xdut.xcore.xr12c7.qb)={vdd}
+ v(xdut.xcore.xr12c8.q)={vdd} v(xdut.xcore.xr12c8.qb)={vssa_guess} v(xdut.xcore.xr12c9.q)={vssa_guess} v(xdut.xcore.xr12c9.qb)={vdd} v(xdut.xcore.xr12c10.q)={vdd} v(xdut.xcore.xr12c10.qb)={vssa_guess} v(xdut.xcore.xr12c11.q)={vssa_guess} v(xdut.xcore.xr12c11.qb)={vdd}
+ v(xdut.xcore.xr12c12.q)={vdd} v(xdut.xcore.xr12c12.qb)={vssa_guess} v(xdut.xcore.xr12c13.q)={vssa_guess} v(xdut.xcore.xr12c13.qb)={vdd} v(xdut.xcore.xr12c14.q)={vdd} v(xdut.xcore.xr12c14.qb)={vssa_guess} v(xdut.xcore.xr12c15.q)={vssa_guess} v(xdut.xcore.xr12c15.qb)={vdd}
.ic v(xdut.xcore.xr13c0.q)={vssa_guess} v(xdut.xcore.xr13c0.qb)={vdd} v(xdut.xcore.xr13c1.q)={vdd} v(xdut.xcore.xr13c1.qb)={vssa_guess} v(xdut.xcore.xr13c2.q)={vssa_guess} v(xdut.xcore.xr13c2.qb)={vdd} v(xdut.xcore.xr13c3.q)={vdd} v(xdut.xcore.xr13c3.qb)={vssa_guess}
+ v(xdut.xcore.xr13c4.q)={vssa_guess} v(xdut.xcore.xr13c4.qb)={vdd} v(xdut.xcore.xr13c5.q)={vdd} v(xdut.xcore.xr13c5.qb)={vssa_guess} v(xdut.xcore.xr13c6.q)={vssa_guess} v(xdut.xcore.xr13c6.qb)={vdd} v(xdut.xcore.xr13c7.q)={vdd} v(xdut.xcore.xr13c7.qb)={vssa_guess}
+ v(xdut.xcore.xr13c8.q)={vssa_guess} v(xdut.xcore.xr13c8.qb)={vdd} v(xdut.xcore.xr13c9.q)={vdd} v(xdut.xcore.xr13c9.qb)={vssa_guess} v(xdut.xcore.xr13c10.q)={vssa_guess} v(xdut.xcore.xr13c10.qb)={vdd} v(xdut.xcore.xr13c11.q)={vdd} v(xdut.xcore.xr13c11.qb)={vssa_guess}
+ v(xdut.xcore.xr13c12.q)={vssa_guess} v(xdut.xcore.xr13c12.qb)={vdd} v(xdut.xcore.xr13c13.q)={vdd} v(xdut.xcore.xr13c13.qb)={vssa_guess} v(xdut.xcore.xr13c14.q)={vssa_guess} v(xdut.xcore.xr13c14.qb)={vdd} v(xdut.xcore.xr13c15.q)={vdd} v(xdut.xcore.xr13c15.qb)={vssa_guess}
.ic v(xdut.xcore.xr14c0.q)={vdd} v(xdut.xcore.xr14c0.qb)={vssa_guess} v(xdut.xcore.xr14c1.q)={vssa_guess} v(xdut.xcore.xr14c1.qb)={vdd} v(xdut.xcore.xr14c2.q)={vdd} v(xdut.xcore.xr14c2.qb)={vssa_guess} v(xdut.xcore.xr14c3.q)={vssa_guess} v(xdut.xcore.xr14c3.qb)={vdd}
+ v(xdut.xcore.xr14c4.q)={vdd} v(xdut.xcore.xr14c4.qb)={vssa_guess} v(xdut.xcore.xr14c5.q)={vssa_guess} v(xdut.xcore.xr14c5.qb)={vdd} v(xdut.xcore.xr14c6.q)={vdd} v(xdut.xcore.xr14c6.qb)={vssa_guess} v(xdut.xcore.xr14c7.q)={vssa_guess} v(xdut.xcore.xr14c7.qb)={vdd}
+ v(xdut.xcore.xr14c8.q)={vdd} v(xdut.xcore.xr14c8.qb)={vssa_guess} v(xdut.xcore.xr14c9.q)={vssa_guess} v(xdut.xcore.xr14c9.qb)={vdd} v(xdut.xcore.xr14c10.q)={vdd} v(xdut.xcore.xr14c10.qb)={vssa_guess} v(xdut.xcore.xr14c11.q)={vssa_guess} v(xdut.xcore.xr14c11.qb)={vdd}
+ v(xdut.xcore.xr14c12.q)={vdd} v(xdut.xcore.xr14c12.qb)={vssa_guess} v(xdut.xcore.xr14c13.q)={vssa_guess} v(xdut.xcore.xr14c13.qb)={vdd} v(xdut.xcore.xr14c14.q)={vdd} v(xdut.xcore.xr14c14.qb)={vssa_guess} v(xdut.xcore.xr14c15.q)={vssa_guess} v(xdut.xcore.xr14c15.qb)={vdd}
.ic v(xdut.xcore.xr15c0.q)={vssa_guess} v(xdut.xcore.xr15c0.qb)={vdd} v(xdut.xcore.xr15c1.q)={vdd} v(xdut.xcore.xr15c1.qb)={vssa_guess} v(xdut.xcore.xr15c2.q)={vssa_guess} v(xdut.xcore.xr15c2.qb)={vdd} v(xdut.xcore.xr15c3.q)={vdd} v(xdut.xcore.xr15c3.qb)={vssa_guess}
+ v(xdut.xcore.xr15c4.q)={vssa_guess} v(xdut.xcore.xr15c4.qb)={vdd} v(xdut.xcore.xr15c5.q)={vdd} v(xdut.xcore.xr15c5.qb)={vssa_guess} v(xdut.xcore.xr15c6.q)={vssa_guess} v(xdut.xcore.xr15c6.qb)={vdd} v(xdut.xcore.xr15c7.q)={vdd} v(xdut.xcore.xr15c7.qb)={vssa_guess}
+ v(xdut.xcore.xr15c8.q)={vssa_guess} v(xdut.xcore.xr15c8.qb)={vdd} v(xdut.xcore.xr15c9.q)={vdd} v(xdut.xcore.xr15c9.qb)={vssa_guess} v(xdut.xcore.xr15c10.q)={vssa_guess} v(xdut.xcore.xr15c10.qb)={vdd} v(xdut.xcore.xr15c11.q)={vdd} v(xdut.xcore.xr15c11.qb)={vssa_guess}
+ v(xdut.xcore.xr15c12.q)={vssa_guess} v(xdut.xcore.xr15c12.qb)={vdd} v(xdut.xcore.xr15c13.q)={vdd} v(xdut.xcore.xr15c13.qb)={vssa_guess} v(xdut.xcore.xr15c14.q)={vssa_guess} v(xdut.xcore.xr15c14.qb)={vdd} v(xdut.xcore.xr15c15.q)={vdd} v(xdut.xcore.xr15c15.qb)={vssa_guess}
.endif

.ic v(xdut.vssa)={vssa_guess} v(xdut.vddp)={vddp_guess} v(xdut.vdda)={vdd}
.option klu

.control
set num_threads=1
set numdgt=10

if extracted = 1
  set sep = "_"
else
  set sep = "."
end

* SAVES
save i(vsupply) xdut.vdda xdut.vssa xdut.vddp
let r = 0
while r < 16
  let c = 0
  set rr = "$&r"
  while c < 16
    set cc = "$&c"
    save xdut.xcore.xr{$rr}c{$cc}{$sep}q xdut.xcore.xr{$rr}c{$cc}{$sep}qb
    let c = c + 1
  end
  let r = r + 1
end
* The last value lets the steps grow to 0.4 ms. Without it ngspice caps them at the 10 us print step,
* which made 2,008 time points of a settling that has no fast edge after the first microseconds.
tran 10u 20m 0 0.4m

* RUN END
let t_last = time[length(time)-1]
if t_last < 19.99e-3
  echo "run stopped at $&t_last s"
  quit 1
end
let last = length(time) - 1

* RAILS
let vdda_hold = v(xdut.vdda)[last]
let vssa_hold = v(xdut.vssa)[last]
let vddp_hold = v(xdut.vddp)[last]
let hold_v = vdda_hold - vssa_hold
let idd_ua = -i(vsupply)[last] * 1e6
meas tran vssa_late find v(xdut.vssa) at=15m
let vssa_drift_mv = (vssa_hold - vssa_late) * 1000

* A VSSA still moving is not the hold point, and the model must not read it.
if abs(vssa_drift_mv) > 1
  echo "VSSA moved $&vssa_drift_mv mV over the last 5 ms"
  quit 1
end

* RETENTION
* A cell is kept only while its split, on the side that the pattern gives it, stays above half of
* VDDA - VSSA at every time point of the run. The smallest margin shows how near the weakest cell came.
let half_hold = 0.5 * (v(xdut.vdda) - v(xdut.vssa))
let cells_kept = 0
let margin_min = 10
let r = 0
while r < 16
  let c = 0
  set rr = "$&r"
  while c < 16
    set cc = "$&c"
    let side = 1 - 2 * ((r + c) % 2)
    let margin = side * (v(xdut.xcore.xr{$rr}c{$cc}{$sep}q) - v(xdut.xcore.xr{$rr}c{$cc}{$sep}qb)) - half_hold
    let worst = vecmin(margin)
    let cells_kept = cells_kept + (worst gt 0)
    let margin_min = min(margin_min, worst)
    let c = c + 1
  end
  let r = r + 1
end
let margin_min_mv = margin_min * 1000

* FIGURES
echo "vdda_hold = $&vdda_hold"
echo "vssa_hold = $&vssa_hold"
echo "vddp_hold = $&vddp_hold"
echo "hold_v = $&hold_v"
echo "idd_ua = $&idd_ua"
echo "vssa_drift_mv = $&vssa_drift_mv"
echo "cells_kept = $&cells_kept"
echo "margin_min_mv = $&margin_min_mv"
rusage all
.endc
