Humvert reset under the hold, SLEEP, DIS and HDR_ON switched together
.include ../circuits/puf_macro.sp
.include ../circuits/puf_core.sp

* HOLD LEVELS
* Starting guesses for the rails that the hold leaves floating, as in the standby deck.
.param vssa_hold=0.23 vddp_hold=0.02

* RESET TIMING
* DIS lasts DIS_CYCLES = 64 cycles of 20 ns, and SLEEP returns one cycle after DIS falls.
.param t_reset=50n t_dis_end={t_reset+1.28u} t_sleep_up={t_dis_end+20n}

* SUPPLY
vsupply vdd 0 {vdd}

* PINS
* The controller under RST_N from the hold: SLEEP falls as DIS rises and HDR_ON falls, and ACLK
* stays high. Every other control and all data stay low.
vsleep sleep_source 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+100p} 0 {t_sleep_up} 0 {t_sleep_up+100p} {vdd})
rsleep sleep_source sleep 200
vdis dis_source 0 pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd} {t_dis_end} {vdd} {t_dis_end+100p} 0)
rdis dis_source dis 200
vhdr_on hdr_on_source 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+100p} 0)
rhdr_on hdr_on_source hdr_on 200
vhigh high 0 {vdd}
vlow low 0 0
raclk high aclk 200
rrd low rd 200
rwr low wr 200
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
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f

xdut aclk rd wr dis hdr_on sleep row0 row1 row2 row3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 puf_macro

* HELD PATTERN
* Checkerboard, a 1 where row and column add up to an even number. Low nodes start at VSSA.
.ic v(xdut.xcore.xr0c0.q)={vdd} v(xdut.xcore.xr0c0.qb)={vssa_hold} v(xdut.xcore.xr0c1.q)={vssa_hold} v(xdut.xcore.xr0c1.qb)={vdd} v(xdut.xcore.xr0c2.q)={vdd} v(xdut.xcore.xr0c2.qb)={vssa_hold} v(xdut.xcore.xr0c3.q)={vssa_hold} v(xdut.xcore.xr0c3.qb)={vdd}
+ v(xdut.xcore.xr0c4.q)={vdd} v(xdut.xcore.xr0c4.qb)={vssa_hold} v(xdut.xcore.xr0c5.q)={vssa_hold} v(xdut.xcore.xr0c5.qb)={vdd} v(xdut.xcore.xr0c6.q)={vdd} v(xdut.xcore.xr0c6.qb)={vssa_hold} v(xdut.xcore.xr0c7.q)={vssa_hold} v(xdut.xcore.xr0c7.qb)={vdd}
+ v(xdut.xcore.xr0c8.q)={vdd} v(xdut.xcore.xr0c8.qb)={vssa_hold} v(xdut.xcore.xr0c9.q)={vssa_hold} v(xdut.xcore.xr0c9.qb)={vdd} v(xdut.xcore.xr0c10.q)={vdd} v(xdut.xcore.xr0c10.qb)={vssa_hold} v(xdut.xcore.xr0c11.q)={vssa_hold} v(xdut.xcore.xr0c11.qb)={vdd}
+ v(xdut.xcore.xr0c12.q)={vdd} v(xdut.xcore.xr0c12.qb)={vssa_hold} v(xdut.xcore.xr0c13.q)={vssa_hold} v(xdut.xcore.xr0c13.qb)={vdd} v(xdut.xcore.xr0c14.q)={vdd} v(xdut.xcore.xr0c14.qb)={vssa_hold} v(xdut.xcore.xr0c15.q)={vssa_hold} v(xdut.xcore.xr0c15.qb)={vdd}
.ic v(xdut.xcore.xr1c0.q)={vssa_hold} v(xdut.xcore.xr1c0.qb)={vdd} v(xdut.xcore.xr1c1.q)={vdd} v(xdut.xcore.xr1c1.qb)={vssa_hold} v(xdut.xcore.xr1c2.q)={vssa_hold} v(xdut.xcore.xr1c2.qb)={vdd} v(xdut.xcore.xr1c3.q)={vdd} v(xdut.xcore.xr1c3.qb)={vssa_hold}
+ v(xdut.xcore.xr1c4.q)={vssa_hold} v(xdut.xcore.xr1c4.qb)={vdd} v(xdut.xcore.xr1c5.q)={vdd} v(xdut.xcore.xr1c5.qb)={vssa_hold} v(xdut.xcore.xr1c6.q)={vssa_hold} v(xdut.xcore.xr1c6.qb)={vdd} v(xdut.xcore.xr1c7.q)={vdd} v(xdut.xcore.xr1c7.qb)={vssa_hold}
+ v(xdut.xcore.xr1c8.q)={vssa_hold} v(xdut.xcore.xr1c8.qb)={vdd} v(xdut.xcore.xr1c9.q)={vdd} v(xdut.xcore.xr1c9.qb)={vssa_hold} v(xdut.xcore.xr1c10.q)={vssa_hold} v(xdut.xcore.xr1c10.qb)={vdd} v(xdut.xcore.xr1c11.q)={vdd} v(xdut.xcore.xr1c11.qb)={vssa_hold}
+ v(xdut.xcore.xr1c12.q)={vssa_hold} v(xdut.xcore.xr1c12.qb)={vdd} v(xdut.xcore.xr1c13.q)={vdd} v(xdut.xcore.xr1c13.qb)={vssa_hold} v(xdut.xcore.xr1c14.q)={vssa_hold} v(xdut.xcore.xr1c14.qb)={vdd} v(xdut.xcore.xr1c15.q)={vdd} v(xdut.xcore.xr1c15.qb)={vssa_hold}
.ic v(xdut.xcore.xr2c0.q)={vdd} v(xdut.xcore.xr2c0.qb)={vssa_hold} v(xdut.xcore.xr2c1.q)={vssa_hold} v(xdut.xcore.xr2c1.qb)={vdd} v(xdut.xcore.xr2c2.q)={vdd} v(xdut.xcore.xr2c2.qb)={vssa_hold} v(xdut.xcore.xr2c3.q)={vssa_hold} v(xdut.xcore.xr2c3.qb)={vdd}
+ v(xdut.xcore.xr2c4.q)={vdd} v(xdut.xcore.xr2c4.qb)={vssa_hold} v(xdut.xcore.xr2c5.q)={vssa_hold} v(xdut.xcore.xr2c5.qb)={vdd} v(xdut.xcore.xr2c6.q)={vdd} v(xdut.xcore.xr2c6.qb)={vssa_hold} v(xdut.xcore.xr2c7.q)={vssa_hold} v(xdut.xcore.xr2c7.qb)={vdd}
+ v(xdut.xcore.xr2c8.q)={vdd} v(xdut.xcore.xr2c8.qb)={vssa_hold} v(xdut.xcore.xr2c9.q)={vssa_hold} v(xdut.xcore.xr2c9.qb)={vdd} v(xdut.xcore.xr2c10.q)={vdd} v(xdut.xcore.xr2c10.qb)={vssa_hold} v(xdut.xcore.xr2c11.q)={vssa_hold} v(xdut.xcore.xr2c11.qb)={vdd}
+ v(xdut.xcore.xr2c12.q)={vdd} v(xdut.xcore.xr2c12.qb)={vssa_hold} v(xdut.xcore.xr2c13.q)={vssa_hold} v(xdut.xcore.xr2c13.qb)={vdd} v(xdut.xcore.xr2c14.q)={vdd} v(xdut.xcore.xr2c14.qb)={vssa_hold} v(xdut.xcore.xr2c15.q)={vssa_hold} v(xdut.xcore.xr2c15.qb)={vdd}
.ic v(xdut.xcore.xr3c0.q)={vssa_hold} v(xdut.xcore.xr3c0.qb)={vdd} v(xdut.xcore.xr3c1.q)={vdd} v(xdut.xcore.xr3c1.qb)={vssa_hold} v(xdut.xcore.xr3c2.q)={vssa_hold} v(xdut.xcore.xr3c2.qb)={vdd} v(xdut.xcore.xr3c3.q)={vdd} v(xdut.xcore.xr3c3.qb)={vssa_hold}
+ v(xdut.xcore.xr3c4.q)={vssa_hold} v(xdut.xcore.xr3c4.qb)={vdd} v(xdut.xcore.xr3c5.q)={vdd} v(xdut.xcore.xr3c5.qb)={vssa_hold} v(xdut.xcore.xr3c6.q)={vssa_hold} v(xdut.xcore.xr3c6.qb)={vdd} v(xdut.xcore.xr3c7.q)={vdd} v(xdut.xcore.xr3c7.qb)={vssa_hold}
+ v(xdut.xcore.xr3c8.q)={vssa_hold} v(xdut.xcore.xr3c8.qb)={vdd} v(xdut.xcore.xr3c9.q)={vdd} v(xdut.xcore.xr3c9.qb)={vssa_hold} v(xdut.xcore.xr3c10.q)={vssa_hold} v(xdut.xcore.xr3c10.qb)={vdd} v(xdut.xcore.xr3c11.q)={vdd} v(xdut.xcore.xr3c11.qb)={vssa_hold}
+ v(xdut.xcore.xr3c12.q)={vssa_hold} v(xdut.xcore.xr3c12.qb)={vdd} v(xdut.xcore.xr3c13.q)={vdd} v(xdut.xcore.xr3c13.qb)={vssa_hold} v(xdut.xcore.xr3c14.q)={vssa_hold} v(xdut.xcore.xr3c14.qb)={vdd} v(xdut.xcore.xr3c15.q)={vdd} v(xdut.xcore.xr3c15.qb)={vssa_hold}
.ic v(xdut.xcore.xr4c0.q)={vdd} v(xdut.xcore.xr4c0.qb)={vssa_hold} v(xdut.xcore.xr4c1.q)={vssa_hold} v(xdut.xcore.xr4c1.qb)={vdd} v(xdut.xcore.xr4c2.q)={vdd} v(xdut.xcore.xr4c2.qb)={vssa_hold} v(xdut.xcore.xr4c3.q)={vssa_hold} v(xdut.xcore.xr4c3.qb)={vdd}
+ v(xdut.xcore.xr4c4.q)={vdd} v(xdut.xcore.xr4c4.qb)={vssa_hold} v(xdut.xcore.xr4c5.q)={vssa_hold} v(xdut.xcore.xr4c5.qb)={vdd} v(xdut.xcore.xr4c6.q)={vdd} v(xdut.xcore.xr4c6.qb)={vssa_hold} v(xdut.xcore.xr4c7.q)={vssa_hold} v(xdut.xcore.xr4c7.qb)={vdd}
+ v(xdut.xcore.xr4c8.q)={vdd} v(xdut.xcore.xr4c8.qb)={vssa_hold} v(xdut.xcore.xr4c9.q)={vssa_hold} v(xdut.xcore.xr4c9.qb)={vdd} v(xdut.xcore.xr4c10.q)={vdd} v(xdut.xcore.xr4c10.qb)={vssa_hold} v(xdut.xcore.xr4c11.q)={vssa_hold} v(xdut.xcore.xr4c11.qb)={vdd}
+ v(xdut.xcore.xr4c12.q)={vdd} v(xdut.xcore.xr4c12.qb)={vssa_hold} v(xdut.xcore.xr4c13.q)={vssa_hold} v(xdut.xcore.xr4c13.qb)={vdd} v(xdut.xcore.xr4c14.q)={vdd} v(xdut.xcore.xr4c14.qb)={vssa_hold} v(xdut.xcore.xr4c15.q)={vssa_hold} v(xdut.xcore.xr4c15.qb)={vdd}
.ic v(xdut.xcore.xr5c0.q)={vssa_hold} v(xdut.xcore.xr5c0.qb)={vdd} v(xdut.xcore.xr5c1.q)={vdd} v(xdut.xcore.xr5c1.qb)={vssa_hold} v(xdut.xcore.xr5c2.q)={vssa_hold} v(xdut.xcore.xr5c2.qb)={vdd} v(xdut.xcore.xr5c3.q)={vdd} v(xdut.xcore.xr5c3.qb)={vssa_hold}
+ v(xdut.xcore.xr5c4.q)={vssa_hold} v(xdut.xcore.xr5c4.qb)={vdd} v(xdut.xcore.xr5c5.q)={vdd} v(xdut.xcore.xr5c5.qb)={vssa_hold} v(xdut.xcore.xr5c6.q)={vssa_hold} v(xdut.xcore.xr5c6.qb)={vdd} v(xdut.xcore.xr5c7.q)={vdd} v(xdut.xcore.xr5c7.qb)={vssa_hold}
+ v(xdut.xcore.xr5c8.q)={vssa_hold} v(xdut.xcore.xr5c8.qb)={vdd} v(xdut.xcore.xr5c9.q)={vdd} v(xdut.xcore.xr5c9.qb)={vssa_hold} v(xdut.xcore.xr5c10.q)={vssa_hold} v(xdut.xcore.xr5c10.qb)={vdd} v(xdut.xcore.xr5c11.q)={vdd} v(xdut.xcore.xr5c11.qb)={vssa_hold}
+ v(xdut.xcore.xr5c12.q)={vssa_hold} v(xdut.xcore.xr5c12.qb)={vdd} v(xdut.xcore.xr5c13.q)={vdd} v(xdut.xcore.xr5c13.qb)={vssa_hold} v(xdut.xcore.xr5c14.q)={vssa_hold} v(xdut.xcore.xr5c14.qb)={vdd} v(xdut.xcore.xr5c15.q)={vdd} v(xdut.xcore.xr5c15.qb)={vssa_hold}
.ic v(xdut.xcore.xr6c0.q)={vdd} v(xdut.xcore.xr6c0.qb)={vssa_hold} v(xdut.xcore.xr6c1.q)={vssa_hold} v(xdut.xcore.xr6c1.qb)={vdd} v(xdut.xcore.xr6c2.q)={vdd} v(xdut.xcore.xr6c2.qb)={vssa_hold} v(xdut.xcore.xr6c3.q)={vssa_hold} v(xdut.xcore.xr6c3.qb)={vdd}
+ v(xdut.xcore.xr6c4.q)={vdd} v(xdut.xcore.xr6c4.qb)={vssa_hold} v(xdut.xcore.xr6c5.q)={vssa_hold} v(xdut.xcore.xr6c5.qb)={vdd} v(xdut.xcore.xr6c6.q)={vdd} v(xdut.xcore.xr6c6.qb)={vssa_hold} v(xdut.xcore.xr6c7.q)={vssa_hold} v(xdut.xcore.xr6c7.qb)={vdd}
+ v(xdut.xcore.xr6c8.q)={vdd} v(xdut.xcore.xr6c8.qb)={vssa_hold} v(xdut.xcore.xr6c9.q)={vssa_hold} v(xdut.xcore.xr6c9.qb)={vdd} v(xdut.xcore.xr6c10.q)={vdd} v(xdut.xcore.xr6c10.qb)={vssa_hold} v(xdut.xcore.xr6c11.q)={vssa_hold} v(xdut.xcore.xr6c11.qb)={vdd}
+ v(xdut.xcore.xr6c12.q)={vdd} v(xdut.xcore.xr6c12.qb)={vssa_hold} v(xdut.xcore.xr6c13.q)={vssa_hold} v(xdut.xcore.xr6c13.qb)={vdd} v(xdut.xcore.xr6c14.q)={vdd} v(xdut.xcore.xr6c14.qb)={vssa_hold} v(xdut.xcore.xr6c15.q)={vssa_hold} v(xdut.xcore.xr6c15.qb)={vdd}
.ic v(xdut.xcore.xr7c0.q)={vssa_hold} v(xdut.xcore.xr7c0.qb)={vdd} v(xdut.xcore.xr7c1.q)={vdd} v(xdut.xcore.xr7c1.qb)={vssa_hold} v(xdut.xcore.xr7c2.q)={vssa_hold} v(xdut.xcore.xr7c2.qb)={vdd} v(xdut.xcore.xr7c3.q)={vdd} v(xdut.xcore.xr7c3.qb)={vssa_hold}
+ v(xdut.xcore.xr7c4.q)={vssa_hold} v(xdut.xcore.xr7c4.qb)={vdd} v(xdut.xcore.xr7c5.q)={vdd} v(xdut.xcore.xr7c5.qb)={vssa_hold} v(xdut.xcore.xr7c6.q)={vssa_hold} v(xdut.xcore.xr7c6.qb)={vdd} v(xdut.xcore.xr7c7.q)={vdd} v(xdut.xcore.xr7c7.qb)={vssa_hold}
+ v(xdut.xcore.xr7c8.q)={vssa_hold} v(xdut.xcore.xr7c8.qb)={vdd} v(xdut.xcore.xr7c9.q)={vdd} v(xdut.xcore.xr7c9.qb)={vssa_hold} v(xdut.xcore.xr7c10.q)={vssa_hold} v(xdut.xcore.xr7c10.qb)={vdd} v(xdut.xcore.xr7c11.q)={vdd} v(xdut.xcore.xr7c11.qb)={vssa_hold}
+ v(xdut.xcore.xr7c12.q)={vssa_hold} v(xdut.xcore.xr7c12.qb)={vdd} v(xdut.xcore.xr7c13.q)={vdd} v(xdut.xcore.xr7c13.qb)={vssa_hold} v(xdut.xcore.xr7c14.q)={vssa_hold} v(xdut.xcore.xr7c14.qb)={vdd} v(xdut.xcore.xr7c15.q)={vdd} v(xdut.xcore.xr7c15.qb)={vssa_hold}
.ic v(xdut.xcore.xr8c0.q)={vdd} v(xdut.xcore.xr8c0.qb)={vssa_hold} v(xdut.xcore.xr8c1.q)={vssa_hold} v(xdut.xcore.xr8c1.qb)={vdd} v(xdut.xcore.xr8c2.q)={vdd} v(xdut.xcore.xr8c2.qb)={vssa_hold} v(xdut.xcore.xr8c3.q)={vssa_hold} v(xdut.xcore.xr8c3.qb)={vdd}
+ v(xdut.xcore.xr8c4.q)={vdd} v(xdut.xcore.xr8c4.qb)={vssa_hold} v(xdut.xcore.xr8c5.q)={vssa_hold} v(xdut.xcore.xr8c5.qb)={vdd} v(xdut.xcore.xr8c6.q)={vdd} v(xdut.xcore.xr8c6.qb)={vssa_hold} v(xdut.xcore.xr8c7.q)={vssa_hold} v(xdut.xcore.xr8c7.qb)={vdd}
+ v(xdut.xcore.xr8c8.q)={vdd} v(xdut.xcore.xr8c8.qb)={vssa_hold} v(xdut.xcore.xr8c9.q)={vssa_hold} v(xdut.xcore.xr8c9.qb)={vdd} v(xdut.xcore.xr8c10.q)={vdd} v(xdut.xcore.xr8c10.qb)={vssa_hold} v(xdut.xcore.xr8c11.q)={vssa_hold} v(xdut.xcore.xr8c11.qb)={vdd}
+ v(xdut.xcore.xr8c12.q)={vdd} v(xdut.xcore.xr8c12.qb)={vssa_hold} v(xdut.xcore.xr8c13.q)={vssa_hold} v(xdut.xcore.xr8c13.qb)={vdd} v(xdut.xcore.xr8c14.q)={vdd} v(xdut.xcore.xr8c14.qb)={vssa_hold} v(xdut.xcore.xr8c15.q)={vssa_hold} v(xdut.xcore.xr8c15.qb)={vdd}
.ic v(xdut.xcore.xr9c0.q)={vssa_hold} v(xdut.xcore.xr9c0.qb)={vdd} v(xdut.xcore.xr9c1.q)={vdd} v(xdut.xcore.xr9c1.qb)={vssa_hold} v(xdut.xcore.xr9c2.q)={vssa_hold} v(xdut.xcore.xr9c2.qb)={vdd} v(xdut.xcore.xr9c3.q)={vdd} v(xdut.xcore.xr9c3.qb)={vssa_hold}
+ v(xdut.xcore.xr9c4.q)={vssa_hold} v(xdut.xcore.xr9c4.qb)={vdd} v(xdut.xcore.xr9c5.q)={vdd} v(xdut.xcore.xr9c5.qb)={vssa_hold} v(xdut.xcore.xr9c6.q)={vssa_hold} v(xdut.xcore.xr9c6.qb)={vdd} v(xdut.xcore.xr9c7.q)={vdd} v(xdut.xcore.xr9c7.qb)={vssa_hold}
+ v(xdut.xcore.xr9c8.q)={vssa_hold} v(xdut.xcore.xr9c8.qb)={vdd} v(xdut.xcore.xr9c9.q)={vdd} v(xdut.xcore.xr9c9.qb)={vssa_hold} v(xdut.xcore.xr9c10.q)={vssa_hold} v(xdut.xcore.xr9c10.qb)={vdd} v(xdut.xcore.xr9c11.q)={vdd} v(xdut.xcore.xr9c11.qb)={vssa_hold}
+ v(xdut.xcore.xr9c12.q)={vssa_hold} v(xdut.xcore.xr9c12.qb)={vdd} v(xdut.xcore.xr9c13.q)={vdd} v(xdut.xcore.xr9c13.qb)={vssa_hold} v(xdut.xcore.xr9c14.q)={vssa_hold} v(xdut.xcore.xr9c14.qb)={vdd} v(xdut.xcore.xr9c15.q)={vdd} v(xdut.xcore.xr9c15.qb)={vssa_hold}
.ic v(xdut.xcore.xr10c0.q)={vdd} v(xdut.xcore.xr10c0.qb)={vssa_hold} v(xdut.xcore.xr10c1.q)={vssa_hold} v(xdut.xcore.xr10c1.qb)={vdd} v(xdut.xcore.xr10c2.q)={vdd} v(xdut.xcore.xr10c2.qb)={vssa_hold} v(xdut.xcore.xr10c3.q)={vssa_hold} v(xdut.xcore.xr10c3.qb)={vdd}
+ v(xdut.xcore.xr10c4.q)={vdd} v(xdut.xcore.xr10c4.qb)={vssa_hold} v(xdut.xcore.xr10c5.q)={vssa_hold} v(xdut.xcore.xr10c5.qb)={vdd} v(xdut.xcore.xr10c6.q)={vdd} v(xdut.xcore.xr10c6.qb)={vssa_hold} v(xdut.xcore.xr10c7.q)={vssa_hold} v(xdut.xcore.xr10c7.qb)={vdd}
+ v(xdut.xcore.xr10c8.q)={vdd} v(xdut.xcore.xr10c8.qb)={vssa_hold} v(xdut.xcore.xr10c9.q)={vssa_hold} v(xdut.xcore.xr10c9.qb)={vdd} v(xdut.xcore.xr10c10.q)={vdd} v(xdut.xcore.xr10c10.qb)={vssa_hold} v(xdut.xcore.xr10c11.q)={vssa_hold} v(xdut.xcore.xr10c11.qb)={vdd}
+ v(xdut.xcore.xr10c12.q)={vdd} v(xdut.xcore.xr10c12.qb)={vssa_hold} v(xdut.xcore.xr10c13.q)={vssa_hold} v(xdut.xcore.xr10c13.qb)={vdd} v(xdut.xcore.xr10c14.q)={vdd} v(xdut.xcore.xr10c14.qb)={vssa_hold} v(xdut.xcore.xr10c15.q)={vssa_hold} v(xdut.xcore.xr10c15.qb)={vdd}
.ic v(xdut.xcore.xr11c0.q)={vssa_hold} v(xdut.xcore.xr11c0.qb)={vdd} v(xdut.xcore.xr11c1.q)={vdd} v(xdut.xcore.xr11c1.qb)={vssa_hold} v(xdut.xcore.xr11c2.q)={vssa_hold} v(xdut.xcore.xr11c2.qb)={vdd} v(xdut.xcore.xr11c3.q)={vdd} v(xdut.xcore.xr11c3.qb)={vssa_hold}
+ v(xdut.xcore.xr11c4.q)={vssa_hold} v(xdut.xcore.xr11c4.qb)={vdd} v(xdut.xcore.xr11c5.q)={vdd} v(xdut.xcore.xr11c5.qb)={vssa_hold} v(xdut.xcore.xr11c6.q)={vssa_hold} v(xdut.xcore.xr11c6.qb)={vdd} v(xdut.xcore.xr11c7.q)={vdd} v(xdut.xcore.xr11c7.qb)={vssa_hold}
+ v(xdut.xcore.xr11c8.q)={vssa_hold} v(xdut.xcore.xr11c8.qb)={vdd} v(xdut.xcore.xr11c9.q)={vdd} v(xdut.xcore.xr11c9.qb)={vssa_hold} v(xdut.xcore.xr11c10.q)={vssa_hold} v(xdut.xcore.xr11c10.qb)={vdd} v(xdut.xcore.xr11c11.q)={vdd} v(xdut.xcore.xr11c11.qb)={vssa_hold}
+ v(xdut.xcore.xr11c12.q)={vssa_hold} v(xdut.xcore.xr11c12.qb)={vdd} v(xdut.xcore.xr11c13.q)={vdd} v(xdut.xcore.xr11c13.qb)={vssa_hold} v(xdut.xcore.xr11c14.q)={vssa_hold} v(xdut.xcore.xr11c14.qb)={vdd} v(xdut.xcore.xr11c15.q)={vdd} v(xdut.xcore.xr11c15.qb)={vssa_hold}
.ic v(xdut.xcore.xr12c0.q)={vdd} v(xdut.xcore.xr12c0.qb)={vssa_hold} v(xdut.xcore.xr12c1.q)={vssa_hold} v(xdut.xcore.xr12c1.qb)={vdd} v(xdut.xcore.xr12c2.q)={vdd} v(xdut.xcore.xr12c2.qb)={vssa_hold} v(xdut.xcore.xr12c3.q)={vssa_hold} v(xdut.xcore.xr12c3.qb)={vdd}
+ v(xdut.xcore.xr12c4.q)={vdd} v(xdut.xcore.xr12c4.qb)={vssa_hold} v(xdut.xcore.xr12c5.q)={vssa_hold} v(xdut.xcore.xr12c5.qb)={vdd} v(xdut.xcore.xr12c6.q)={vdd} v(xdut.xcore.xr12c6.qb)={vssa_hold} v(xdut.xcore.xr12c7.q)={vssa_hold} v(xdut.xcore.xr12c7.qb)={vdd}
+ v(xdut.xcore.xr12c8.q)={vdd} v(xdut.xcore.xr12c8.qb)={vssa_hold} v(xdut.xcore.xr12c9.q)={vssa_hold} v(xdut.xcore.xr12c9.qb)={vdd} v(xdut.xcore.xr12c10.q)={vdd} v(xdut.xcore.xr12c10.qb)={vssa_hold} v(xdut.xcore.xr12c11.q)={vssa_hold} v(xdut.xcore.xr12c11.qb)={vdd}
+ v(xdut.xcore.xr12c12.q)={vdd} v(xdut.xcore.xr12c12.qb)={vssa_hold} v(xdut.xcore.xr12c13.q)={vssa_hold} v(xdut.xcore.xr12c13.qb)={vdd} v(xdut.xcore.xr12c14.q)={vdd} v(xdut.xcore.xr12c14.qb)={vssa_hold} v(xdut.xcore.xr12c15.q)={vssa_hold} v(xdut.xcore.xr12c15.qb)={vdd}
.ic v(xdut.xcore.xr13c0.q)={vssa_hold} v(xdut.xcore.xr13c0.qb)={vdd} v(xdut.xcore.xr13c1.q)={vdd} v(xdut.xcore.xr13c1.qb)={vssa_hold} v(xdut.xcore.xr13c2.q)={vssa_hold} v(xdut.xcore.xr13c2.qb)={vdd} v(xdut.xcore.xr13c3.q)={vdd} v(xdut.xcore.xr13c3.qb)={vssa_hold}
+ v(xdut.xcore.xr13c4.q)={vssa_hold} v(xdut.xcore.xr13c4.qb)={vdd} v(xdut.xcore.xr13c5.q)={vdd} v(xdut.xcore.xr13c5.qb)={vssa_hold} v(xdut.xcore.xr13c6.q)={vssa_hold} v(xdut.xcore.xr13c6.qb)={vdd} v(xdut.xcore.xr13c7.q)={vdd} v(xdut.xcore.xr13c7.qb)={vssa_hold}
+ v(xdut.xcore.xr13c8.q)={vssa_hold} v(xdut.xcore.xr13c8.qb)={vdd} v(xdut.xcore.xr13c9.q)={vdd} v(xdut.xcore.xr13c9.qb)={vssa_hold} v(xdut.xcore.xr13c10.q)={vssa_hold} v(xdut.xcore.xr13c10.qb)={vdd} v(xdut.xcore.xr13c11.q)={vdd} v(xdut.xcore.xr13c11.qb)={vssa_hold}
+ v(xdut.xcore.xr13c12.q)={vssa_hold} v(xdut.xcore.xr13c12.qb)={vdd} v(xdut.xcore.xr13c13.q)={vdd} v(xdut.xcore.xr13c13.qb)={vssa_hold} v(xdut.xcore.xr13c14.q)={vssa_hold} v(xdut.xcore.xr13c14.qb)={vdd} v(xdut.xcore.xr13c15.q)={vdd} v(xdut.xcore.xr13c15.qb)={vssa_hold}
.ic v(xdut.xcore.xr14c0.q)={vdd} v(xdut.xcore.xr14c0.qb)={vssa_hold} v(xdut.xcore.xr14c1.q)={vssa_hold} v(xdut.xcore.xr14c1.qb)={vdd} v(xdut.xcore.xr14c2.q)={vdd} v(xdut.xcore.xr14c2.qb)={vssa_hold} v(xdut.xcore.xr14c3.q)={vssa_hold} v(xdut.xcore.xr14c3.qb)={vdd}
+ v(xdut.xcore.xr14c4.q)={vdd} v(xdut.xcore.xr14c4.qb)={vssa_hold} v(xdut.xcore.xr14c5.q)={vssa_hold} v(xdut.xcore.xr14c5.qb)={vdd} v(xdut.xcore.xr14c6.q)={vdd} v(xdut.xcore.xr14c6.qb)={vssa_hold} v(xdut.xcore.xr14c7.q)={vssa_hold} v(xdut.xcore.xr14c7.qb)={vdd}
+ v(xdut.xcore.xr14c8.q)={vdd} v(xdut.xcore.xr14c8.qb)={vssa_hold} v(xdut.xcore.xr14c9.q)={vssa_hold} v(xdut.xcore.xr14c9.qb)={vdd} v(xdut.xcore.xr14c10.q)={vdd} v(xdut.xcore.xr14c10.qb)={vssa_hold} v(xdut.xcore.xr14c11.q)={vssa_hold} v(xdut.xcore.xr14c11.qb)={vdd}
+ v(xdut.xcore.xr14c12.q)={vdd} v(xdut.xcore.xr14c12.qb)={vssa_hold} v(xdut.xcore.xr14c13.q)={vssa_hold} v(xdut.xcore.xr14c13.qb)={vdd} v(xdut.xcore.xr14c14.q)={vdd} v(xdut.xcore.xr14c14.qb)={vssa_hold} v(xdut.xcore.xr14c15.q)={vssa_hold} v(xdut.xcore.xr14c15.qb)={vdd}
.ic v(xdut.xcore.xr15c0.q)={vssa_hold} v(xdut.xcore.xr15c0.qb)={vdd} v(xdut.xcore.xr15c1.q)={vdd} v(xdut.xcore.xr15c1.qb)={vssa_hold} v(xdut.xcore.xr15c2.q)={vssa_hold} v(xdut.xcore.xr15c2.qb)={vdd} v(xdut.xcore.xr15c3.q)={vdd} v(xdut.xcore.xr15c3.qb)={vssa_hold}
+ v(xdut.xcore.xr15c4.q)={vssa_hold} v(xdut.xcore.xr15c4.qb)={vdd} v(xdut.xcore.xr15c5.q)={vdd} v(xdut.xcore.xr15c5.qb)={vssa_hold} v(xdut.xcore.xr15c6.q)={vssa_hold} v(xdut.xcore.xr15c6.qb)={vdd} v(xdut.xcore.xr15c7.q)={vdd} v(xdut.xcore.xr15c7.qb)={vssa_hold}
+ v(xdut.xcore.xr15c8.q)={vssa_hold} v(xdut.xcore.xr15c8.qb)={vdd} v(xdut.xcore.xr15c9.q)={vdd} v(xdut.xcore.xr15c9.qb)={vssa_hold} v(xdut.xcore.xr15c10.q)={vssa_hold} v(xdut.xcore.xr15c10.qb)={vdd} v(xdut.xcore.xr15c11.q)={vdd} v(xdut.xcore.xr15c11.qb)={vssa_hold}
+ v(xdut.xcore.xr15c12.q)={vssa_hold} v(xdut.xcore.xr15c12.qb)={vdd} v(xdut.xcore.xr15c13.q)={vdd} v(xdut.xcore.xr15c13.qb)={vssa_hold} v(xdut.xcore.xr15c14.q)={vssa_hold} v(xdut.xcore.xr15c14.qb)={vdd} v(xdut.xcore.xr15c15.q)={vdd} v(xdut.xcore.xr15c15.qb)={vssa_hold}

.ic v(xdut.vssa)={vssa_hold} v(xdut.vddp)={vddp_hold} v(xdut.vdda)={vdd}

* SOLVER
* All 256 cells collapse together about 2 ns after SLEEP falls, once VDDP has brought the drivers
* and word lines up. With the default charge tolerance the cells set no step until then, and the
* runs at tt (sample 2) and ss_cold stopped there with 'timestep too small'.
.option chgtol=1e-18 trtol=3 klu

.control
set num_threads=1
set numdgt=10

* SAVES
save v(vdd) i(vsupply) sleep dis hdr_on xdut.vdda xdut.vssa xdut.vddp xdut.pch_n xdut.wen xdut.wl0 xdut.dt0 xdut.dc0
save @n.xdut.xsleep.xswitch.nsg13_hv_pmos[ids]
let c = 0
while c < 16
  set cc = "$&c"
  save xdut.xcore.bl{$cc} xdut.xcore.blb{$cc}
  let c = c + 1
end
let r = 0
while r < 16
  let c = 0
  set rr = "$&r"
  while c < 16
    set cc = "$&c"
    save xdut.xcore.xr{$rr}c{$cc}.q xdut.xcore.xr{$rr}c{$cc}.qb
    let c = c + 1
  end
  let r = r + 1
end

tran 1n 1.6u

* RUN END
* A stopped run keeps its vectors up to the last point and a failed measure its old value, so a
* run that did not reach its end prints no figure.
let t_last = time[length(time)-1]
if t_last < 1.599e-6
  echo "run stopped at $&t_last s"
  quit 1
end

* MEASURE GUARD
* Every measure starts from this value, and a measure that still holds it has failed.
let unset = -1e30
let missing = 0

* EDGES
let vdd_level = unset
meas tran vdd_level find v(vdd) at=5n
let missing = missing + (vdd_level eq unset)
let half = vdd_level / 2
let t_sleep_fall = unset
meas tran t_sleep_fall when v(sleep)=$&half fall=1
let missing = missing + (t_sleep_fall eq unset)
let t_dis_rise = unset
meas tran t_dis_rise when v(dis)=$&half rise=1
let missing = missing + (t_dis_rise eq unset)
let t_dis_fall = unset
meas tran t_dis_fall when v(dis)=$&half fall=1
let missing = missing + (t_dis_fall eq unset)
if missing > 0
  echo "an edge of SLEEP or DIS was not found"
  quit 1
end
let t_window_end = t_sleep_fall + 100n

* VDDP RETURN
let vddp_target = 0.95 * vdd_level
let t_vddp_up = unset
meas tran t_vddp_up when v(xdut.vddp)=$&vddp_target rise=1 td=$&t_sleep_fall
let missing = missing + (t_vddp_up eq unset)
let vddp_up_ns = (t_vddp_up - t_sleep_fall) * 1e9
let t_precharge_off = unset
meas tran t_precharge_off when v(xdut.pch_n)=$&vddp_target rise=1 td=$&t_sleep_fall
let missing = missing + (t_precharge_off eq unset)
let precharge_off_ns = (t_precharge_off - t_sleep_fall) * 1e9

* CROSSOVER
* Both currents are taken over the first 100 ns after SLEEP falls, while VDDP returns with the
* drivers already on.
let switch_current = abs(@n.xdut.xsleep.xswitch.nsg13_hv_pmos[ids])
let supply_current = -i(vsupply)
let switch_peak = unset
meas tran switch_peak max switch_current from=$&t_sleep_fall to=$&t_window_end
let missing = missing + (switch_peak eq unset)
let switch_charge = unset
meas tran switch_charge integ switch_current from=$&t_sleep_fall to=$&t_window_end
let missing = missing + (switch_charge eq unset)
let supply_peak = unset
meas tran supply_peak max supply_current from=$&t_sleep_fall to=$&t_window_end
let missing = missing + (supply_peak eq unset)
let supply_charge = unset
meas tran supply_charge integ supply_current from=$&t_sleep_fall to=$&t_window_end
let missing = missing + (supply_charge eq unset)
let switch_peak_ma = switch_peak * 1e3
let switch_charge_pc = switch_charge * 1e12
let supply_peak_ma = supply_peak * 1e3
let supply_charge_pc = supply_charge * 1e12

* BIT LINES
* PCH_N can only turn precharge off once VDDP is nearly up, while the drivers are already on, so a
* bit line lifts off VSS for as long as the two fight.
let bitline_max = 0
let c = 0
while c < 16
  set cc = "$&c"
  foreach line bl blb
    let line_peak = unset
    meas tran line_peak max v(xdut.xcore.{$line}{$cc}) from=$&t_dis_rise to=$&t_dis_fall
    let missing = missing + (line_peak eq unset)
    let bitline_max = max(bitline_max, line_peak)
  end
  let c = c + 1
end
let bitline_max_mv = bitline_max * 1e3

* DISCHARGE
* Every node starts above 50 mV, the low ones at VSSA. A node still above 50 mV when DIS falls is
* counted as stuck and sets the last crossing to the end of the window.
let discharge_max = 0
let t_last_node = t_dis_rise
let stuck_nodes = 0
let r = 0
while r < 16
  set rr = "$&r"
  let c = 0
  while c < 16
    set cc = "$&c"
    foreach side q qb
      let node_end = unset
      meas tran node_end find v(xdut.xcore.xr{$rr}c{$cc}.{$side}) at=$&t_dis_fall
      let missing = missing + (node_end eq unset)
      let discharge_max = max(discharge_max, abs(node_end))
      if node_end lt 0.05
        let t_cross = unset
        meas tran t_cross when v(xdut.xcore.xr{$rr}c{$cc}.{$side})=0.05 fall=last td=$&t_dis_rise to=$&t_dis_fall
        let missing = missing + (t_cross eq unset)
        let t_last_node = max(t_last_node, t_cross)
      else
        let stuck_nodes = stuck_nodes + 1
        let t_last_node = t_dis_fall
      end
    end
    let c = c + 1
  end
  let r = r + 1
end
let discharge_max_mv = discharge_max * 1e3
let t_last_node_ns = (t_last_node - t_dis_rise) * 1e9

* RAILS
let vdda_end = unset
meas tran vdda_end find v(xdut.vdda) at=$&t_dis_fall
let missing = missing + (vdda_end eq unset)
let vdda_end_mv = vdda_end * 1e3

if missing > 0
  echo "$&missing measures failed"
  quit 1
end

* FIGURES
echo "discharge_max_mv = $&discharge_max_mv"
echo "t_last_node_ns = $&t_last_node_ns"
echo "stuck_nodes = $&stuck_nodes"
echo "vddp_up_ns = $&vddp_up_ns"
echo "vdda_end_mv = $&vdda_end_mv"
echo "switch_peak_ma = $&switch_peak_ma"
echo "switch_charge_pc = $&switch_charge_pc"
echo "supply_peak_ma = $&supply_peak_ma"
echo "supply_charge_pc = $&supply_charge_pc"
echo "precharge_off_ns = $&precharge_off_ns"
echo "bitline_max_mv = $&bitline_max_mv"
.endc
.end
