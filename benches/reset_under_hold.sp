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
* stays high. WL_PARK is high for the last two cycles of DIS and the one after. Every other control
* and all data stay low.
vsleep sleep_source 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+100p} 0 {t_sleep_up} 0 {t_sleep_up+100p} {vdd})
rsleep sleep_source sleep 200
vhold_en hold_en_source 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+100p} 0)
rhold_en hold_en_source hold_en 200
vdis dis_source 0 pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd} {t_dis_end} {vdd} {t_dis_end+100p} 0)
rdis dis_source dis 200
vhdr_on hdr_on_source 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+100p} 0)
rhdr_on hdr_on_source hdr_on 200
vhigh high 0 {vdd}
vlow low 0 0
raclk high aclk 200
rrd low rd 200
rwr low wr 200
vwl_park wl_park_source 0 pwl(0 0 {t_dis_end-40n} 0 {t_dis_end-40n+100p} {vdd} {t_sleep_up} {vdd} {t_sleep_up+100p} 0)
rwl_park wl_park_source wl_park 200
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

xdut aclk rd wr dis wl_park hdr_on sleep hold_en row0 row1 row2 row3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 puf_macro

* HELD PATTERN
* Checkerboard, a 1 where row and column add up to an even number. Low nodes start at VSSA.
.ic v(xdut.xcore.xr0c0_q)={vdd} v(xdut.xcore.xr0c0_qb)={vssa_hold} v(xdut.xcore.xr0c1_q)={vssa_hold} v(xdut.xcore.xr0c1_qb)={vdd} v(xdut.xcore.xr0c2_q)={vdd} v(xdut.xcore.xr0c2_qb)={vssa_hold} v(xdut.xcore.xr0c3_q)={vssa_hold} v(xdut.xcore.xr0c3_qb)={vdd}
+ v(xdut.xcore.xr0c4_q)={vdd} v(xdut.xcore.xr0c4_qb)={vssa_hold} v(xdut.xcore.xr0c5_q)={vssa_hold} v(xdut.xcore.xr0c5_qb)={vdd} v(xdut.xcore.xr0c6_q)={vdd} v(xdut.xcore.xr0c6_qb)={vssa_hold} v(xdut.xcore.xr0c7_q)={vssa_hold} v(xdut.xcore.xr0c7_qb)={vdd}
+ v(xdut.xcore.xr0c8_q)={vdd} v(xdut.xcore.xr0c8_qb)={vssa_hold} v(xdut.xcore.xr0c9_q)={vssa_hold} v(xdut.xcore.xr0c9_qb)={vdd} v(xdut.xcore.xr0c10_q)={vdd} v(xdut.xcore.xr0c10_qb)={vssa_hold} v(xdut.xcore.xr0c11_q)={vssa_hold} v(xdut.xcore.xr0c11_qb)={vdd}
+ v(xdut.xcore.xr0c12_q)={vdd} v(xdut.xcore.xr0c12_qb)={vssa_hold} v(xdut.xcore.xr0c13_q)={vssa_hold} v(xdut.xcore.xr0c13_qb)={vdd} v(xdut.xcore.xr0c14_q)={vdd} v(xdut.xcore.xr0c14_qb)={vssa_hold} v(xdut.xcore.xr0c15_q)={vssa_hold} v(xdut.xcore.xr0c15_qb)={vdd}
.ic v(xdut.xcore.xr1c0_q)={vssa_hold} v(xdut.xcore.xr1c0_qb)={vdd} v(xdut.xcore.xr1c1_q)={vdd} v(xdut.xcore.xr1c1_qb)={vssa_hold} v(xdut.xcore.xr1c2_q)={vssa_hold} v(xdut.xcore.xr1c2_qb)={vdd} v(xdut.xcore.xr1c3_q)={vdd} v(xdut.xcore.xr1c3_qb)={vssa_hold}
+ v(xdut.xcore.xr1c4_q)={vssa_hold} v(xdut.xcore.xr1c4_qb)={vdd} v(xdut.xcore.xr1c5_q)={vdd} v(xdut.xcore.xr1c5_qb)={vssa_hold} v(xdut.xcore.xr1c6_q)={vssa_hold} v(xdut.xcore.xr1c6_qb)={vdd} v(xdut.xcore.xr1c7_q)={vdd} v(xdut.xcore.xr1c7_qb)={vssa_hold}
+ v(xdut.xcore.xr1c8_q)={vssa_hold} v(xdut.xcore.xr1c8_qb)={vdd} v(xdut.xcore.xr1c9_q)={vdd} v(xdut.xcore.xr1c9_qb)={vssa_hold} v(xdut.xcore.xr1c10_q)={vssa_hold} v(xdut.xcore.xr1c10_qb)={vdd} v(xdut.xcore.xr1c11_q)={vdd} v(xdut.xcore.xr1c11_qb)={vssa_hold}
+ v(xdut.xcore.xr1c12_q)={vssa_hold} v(xdut.xcore.xr1c12_qb)={vdd} v(xdut.xcore.xr1c13_q)={vdd} v(xdut.xcore.xr1c13_qb)={vssa_hold} v(xdut.xcore.xr1c14_q)={vssa_hold} v(xdut.xcore.xr1c14_qb)={vdd} v(xdut.xcore.xr1c15_q)={vdd} v(xdut.xcore.xr1c15_qb)={vssa_hold}
.ic v(xdut.xcore.xr2c0_q)={vdd} v(xdut.xcore.xr2c0_qb)={vssa_hold} v(xdut.xcore.xr2c1_q)={vssa_hold} v(xdut.xcore.xr2c1_qb)={vdd} v(xdut.xcore.xr2c2_q)={vdd} v(xdut.xcore.xr2c2_qb)={vssa_hold} v(xdut.xcore.xr2c3_q)={vssa_hold} v(xdut.xcore.xr2c3_qb)={vdd}
+ v(xdut.xcore.xr2c4_q)={vdd} v(xdut.xcore.xr2c4_qb)={vssa_hold} v(xdut.xcore.xr2c5_q)={vssa_hold} v(xdut.xcore.xr2c5_qb)={vdd} v(xdut.xcore.xr2c6_q)={vdd} v(xdut.xcore.xr2c6_qb)={vssa_hold} v(xdut.xcore.xr2c7_q)={vssa_hold} v(xdut.xcore.xr2c7_qb)={vdd}
+ v(xdut.xcore.xr2c8_q)={vdd} v(xdut.xcore.xr2c8_qb)={vssa_hold} v(xdut.xcore.xr2c9_q)={vssa_hold} v(xdut.xcore.xr2c9_qb)={vdd} v(xdut.xcore.xr2c10_q)={vdd} v(xdut.xcore.xr2c10_qb)={vssa_hold} v(xdut.xcore.xr2c11_q)={vssa_hold} v(xdut.xcore.xr2c11_qb)={vdd}
+ v(xdut.xcore.xr2c12_q)={vdd} v(xdut.xcore.xr2c12_qb)={vssa_hold} v(xdut.xcore.xr2c13_q)={vssa_hold} v(xdut.xcore.xr2c13_qb)={vdd} v(xdut.xcore.xr2c14_q)={vdd} v(xdut.xcore.xr2c14_qb)={vssa_hold} v(xdut.xcore.xr2c15_q)={vssa_hold} v(xdut.xcore.xr2c15_qb)={vdd}
.ic v(xdut.xcore.xr3c0_q)={vssa_hold} v(xdut.xcore.xr3c0_qb)={vdd} v(xdut.xcore.xr3c1_q)={vdd} v(xdut.xcore.xr3c1_qb)={vssa_hold} v(xdut.xcore.xr3c2_q)={vssa_hold} v(xdut.xcore.xr3c2_qb)={vdd} v(xdut.xcore.xr3c3_q)={vdd} v(xdut.xcore.xr3c3_qb)={vssa_hold}
+ v(xdut.xcore.xr3c4_q)={vssa_hold} v(xdut.xcore.xr3c4_qb)={vdd} v(xdut.xcore.xr3c5_q)={vdd} v(xdut.xcore.xr3c5_qb)={vssa_hold} v(xdut.xcore.xr3c6_q)={vssa_hold} v(xdut.xcore.xr3c6_qb)={vdd} v(xdut.xcore.xr3c7_q)={vdd} v(xdut.xcore.xr3c7_qb)={vssa_hold}
+ v(xdut.xcore.xr3c8_q)={vssa_hold} v(xdut.xcore.xr3c8_qb)={vdd} v(xdut.xcore.xr3c9_q)={vdd} v(xdut.xcore.xr3c9_qb)={vssa_hold} v(xdut.xcore.xr3c10_q)={vssa_hold} v(xdut.xcore.xr3c10_qb)={vdd} v(xdut.xcore.xr3c11_q)={vdd} v(xdut.xcore.xr3c11_qb)={vssa_hold}
+ v(xdut.xcore.xr3c12_q)={vssa_hold} v(xdut.xcore.xr3c12_qb)={vdd} v(xdut.xcore.xr3c13_q)={vdd} v(xdut.xcore.xr3c13_qb)={vssa_hold} v(xdut.xcore.xr3c14_q)={vssa_hold} v(xdut.xcore.xr3c14_qb)={vdd} v(xdut.xcore.xr3c15_q)={vdd} v(xdut.xcore.xr3c15_qb)={vssa_hold}
.ic v(xdut.xcore.xr4c0_q)={vdd} v(xdut.xcore.xr4c0_qb)={vssa_hold} v(xdut.xcore.xr4c1_q)={vssa_hold} v(xdut.xcore.xr4c1_qb)={vdd} v(xdut.xcore.xr4c2_q)={vdd} v(xdut.xcore.xr4c2_qb)={vssa_hold} v(xdut.xcore.xr4c3_q)={vssa_hold} v(xdut.xcore.xr4c3_qb)={vdd}
+ v(xdut.xcore.xr4c4_q)={vdd} v(xdut.xcore.xr4c4_qb)={vssa_hold} v(xdut.xcore.xr4c5_q)={vssa_hold} v(xdut.xcore.xr4c5_qb)={vdd} v(xdut.xcore.xr4c6_q)={vdd} v(xdut.xcore.xr4c6_qb)={vssa_hold} v(xdut.xcore.xr4c7_q)={vssa_hold} v(xdut.xcore.xr4c7_qb)={vdd}
+ v(xdut.xcore.xr4c8_q)={vdd} v(xdut.xcore.xr4c8_qb)={vssa_hold} v(xdut.xcore.xr4c9_q)={vssa_hold} v(xdut.xcore.xr4c9_qb)={vdd} v(xdut.xcore.xr4c10_q)={vdd} v(xdut.xcore.xr4c10_qb)={vssa_hold} v(xdut.xcore.xr4c11_q)={vssa_hold} v(xdut.xcore.xr4c11_qb)={vdd}
+ v(xdut.xcore.xr4c12_q)={vdd} v(xdut.xcore.xr4c12_qb)={vssa_hold} v(xdut.xcore.xr4c13_q)={vssa_hold} v(xdut.xcore.xr4c13_qb)={vdd} v(xdut.xcore.xr4c14_q)={vdd} v(xdut.xcore.xr4c14_qb)={vssa_hold} v(xdut.xcore.xr4c15_q)={vssa_hold} v(xdut.xcore.xr4c15_qb)={vdd}
.ic v(xdut.xcore.xr5c0_q)={vssa_hold} v(xdut.xcore.xr5c0_qb)={vdd} v(xdut.xcore.xr5c1_q)={vdd} v(xdut.xcore.xr5c1_qb)={vssa_hold} v(xdut.xcore.xr5c2_q)={vssa_hold} v(xdut.xcore.xr5c2_qb)={vdd} v(xdut.xcore.xr5c3_q)={vdd} v(xdut.xcore.xr5c3_qb)={vssa_hold}
+ v(xdut.xcore.xr5c4_q)={vssa_hold} v(xdut.xcore.xr5c4_qb)={vdd} v(xdut.xcore.xr5c5_q)={vdd} v(xdut.xcore.xr5c5_qb)={vssa_hold} v(xdut.xcore.xr5c6_q)={vssa_hold} v(xdut.xcore.xr5c6_qb)={vdd} v(xdut.xcore.xr5c7_q)={vdd} v(xdut.xcore.xr5c7_qb)={vssa_hold}
+ v(xdut.xcore.xr5c8_q)={vssa_hold} v(xdut.xcore.xr5c8_qb)={vdd} v(xdut.xcore.xr5c9_q)={vdd} v(xdut.xcore.xr5c9_qb)={vssa_hold} v(xdut.xcore.xr5c10_q)={vssa_hold} v(xdut.xcore.xr5c10_qb)={vdd} v(xdut.xcore.xr5c11_q)={vdd} v(xdut.xcore.xr5c11_qb)={vssa_hold}
+ v(xdut.xcore.xr5c12_q)={vssa_hold} v(xdut.xcore.xr5c12_qb)={vdd} v(xdut.xcore.xr5c13_q)={vdd} v(xdut.xcore.xr5c13_qb)={vssa_hold} v(xdut.xcore.xr5c14_q)={vssa_hold} v(xdut.xcore.xr5c14_qb)={vdd} v(xdut.xcore.xr5c15_q)={vdd} v(xdut.xcore.xr5c15_qb)={vssa_hold}
.ic v(xdut.xcore.xr6c0_q)={vdd} v(xdut.xcore.xr6c0_qb)={vssa_hold} v(xdut.xcore.xr6c1_q)={vssa_hold} v(xdut.xcore.xr6c1_qb)={vdd} v(xdut.xcore.xr6c2_q)={vdd} v(xdut.xcore.xr6c2_qb)={vssa_hold} v(xdut.xcore.xr6c3_q)={vssa_hold} v(xdut.xcore.xr6c3_qb)={vdd}
+ v(xdut.xcore.xr6c4_q)={vdd} v(xdut.xcore.xr6c4_qb)={vssa_hold} v(xdut.xcore.xr6c5_q)={vssa_hold} v(xdut.xcore.xr6c5_qb)={vdd} v(xdut.xcore.xr6c6_q)={vdd} v(xdut.xcore.xr6c6_qb)={vssa_hold} v(xdut.xcore.xr6c7_q)={vssa_hold} v(xdut.xcore.xr6c7_qb)={vdd}
+ v(xdut.xcore.xr6c8_q)={vdd} v(xdut.xcore.xr6c8_qb)={vssa_hold} v(xdut.xcore.xr6c9_q)={vssa_hold} v(xdut.xcore.xr6c9_qb)={vdd} v(xdut.xcore.xr6c10_q)={vdd} v(xdut.xcore.xr6c10_qb)={vssa_hold} v(xdut.xcore.xr6c11_q)={vssa_hold} v(xdut.xcore.xr6c11_qb)={vdd}
+ v(xdut.xcore.xr6c12_q)={vdd} v(xdut.xcore.xr6c12_qb)={vssa_hold} v(xdut.xcore.xr6c13_q)={vssa_hold} v(xdut.xcore.xr6c13_qb)={vdd} v(xdut.xcore.xr6c14_q)={vdd} v(xdut.xcore.xr6c14_qb)={vssa_hold} v(xdut.xcore.xr6c15_q)={vssa_hold} v(xdut.xcore.xr6c15_qb)={vdd}
.ic v(xdut.xcore.xr7c0_q)={vssa_hold} v(xdut.xcore.xr7c0_qb)={vdd} v(xdut.xcore.xr7c1_q)={vdd} v(xdut.xcore.xr7c1_qb)={vssa_hold} v(xdut.xcore.xr7c2_q)={vssa_hold} v(xdut.xcore.xr7c2_qb)={vdd} v(xdut.xcore.xr7c3_q)={vdd} v(xdut.xcore.xr7c3_qb)={vssa_hold}
+ v(xdut.xcore.xr7c4_q)={vssa_hold} v(xdut.xcore.xr7c4_qb)={vdd} v(xdut.xcore.xr7c5_q)={vdd} v(xdut.xcore.xr7c5_qb)={vssa_hold} v(xdut.xcore.xr7c6_q)={vssa_hold} v(xdut.xcore.xr7c6_qb)={vdd} v(xdut.xcore.xr7c7_q)={vdd} v(xdut.xcore.xr7c7_qb)={vssa_hold}
+ v(xdut.xcore.xr7c8_q)={vssa_hold} v(xdut.xcore.xr7c8_qb)={vdd} v(xdut.xcore.xr7c9_q)={vdd} v(xdut.xcore.xr7c9_qb)={vssa_hold} v(xdut.xcore.xr7c10_q)={vssa_hold} v(xdut.xcore.xr7c10_qb)={vdd} v(xdut.xcore.xr7c11_q)={vdd} v(xdut.xcore.xr7c11_qb)={vssa_hold}
+ v(xdut.xcore.xr7c12_q)={vssa_hold} v(xdut.xcore.xr7c12_qb)={vdd} v(xdut.xcore.xr7c13_q)={vdd} v(xdut.xcore.xr7c13_qb)={vssa_hold} v(xdut.xcore.xr7c14_q)={vssa_hold} v(xdut.xcore.xr7c14_qb)={vdd} v(xdut.xcore.xr7c15_q)={vdd} v(xdut.xcore.xr7c15_qb)={vssa_hold}
.ic v(xdut.xcore.xr8c0_q)={vdd} v(xdut.xcore.xr8c0_qb)={vssa_hold} v(xdut.xcore.xr8c1_q)={vssa_hold} v(xdut.xcore.xr8c1_qb)={vdd} v(xdut.xcore.xr8c2_q)={vdd} v(xdut.xcore.xr8c2_qb)={vssa_hold} v(xdut.xcore.xr8c3_q)={vssa_hold} v(xdut.xcore.xr8c3_qb)={vdd}
+ v(xdut.xcore.xr8c4_q)={vdd} v(xdut.xcore.xr8c4_qb)={vssa_hold} v(xdut.xcore.xr8c5_q)={vssa_hold} v(xdut.xcore.xr8c5_qb)={vdd} v(xdut.xcore.xr8c6_q)={vdd} v(xdut.xcore.xr8c6_qb)={vssa_hold} v(xdut.xcore.xr8c7_q)={vssa_hold} v(xdut.xcore.xr8c7_qb)={vdd}
+ v(xdut.xcore.xr8c8_q)={vdd} v(xdut.xcore.xr8c8_qb)={vssa_hold} v(xdut.xcore.xr8c9_q)={vssa_hold} v(xdut.xcore.xr8c9_qb)={vdd} v(xdut.xcore.xr8c10_q)={vdd} v(xdut.xcore.xr8c10_qb)={vssa_hold} v(xdut.xcore.xr8c11_q)={vssa_hold} v(xdut.xcore.xr8c11_qb)={vdd}
+ v(xdut.xcore.xr8c12_q)={vdd} v(xdut.xcore.xr8c12_qb)={vssa_hold} v(xdut.xcore.xr8c13_q)={vssa_hold} v(xdut.xcore.xr8c13_qb)={vdd} v(xdut.xcore.xr8c14_q)={vdd} v(xdut.xcore.xr8c14_qb)={vssa_hold} v(xdut.xcore.xr8c15_q)={vssa_hold} v(xdut.xcore.xr8c15_qb)={vdd}
.ic v(xdut.xcore.xr9c0_q)={vssa_hold} v(xdut.xcore.xr9c0_qb)={vdd} v(xdut.xcore.xr9c1_q)={vdd} v(xdut.xcore.xr9c1_qb)={vssa_hold} v(xdut.xcore.xr9c2_q)={vssa_hold} v(xdut.xcore.xr9c2_qb)={vdd} v(xdut.xcore.xr9c3_q)={vdd} v(xdut.xcore.xr9c3_qb)={vssa_hold}
+ v(xdut.xcore.xr9c4_q)={vssa_hold} v(xdut.xcore.xr9c4_qb)={vdd} v(xdut.xcore.xr9c5_q)={vdd} v(xdut.xcore.xr9c5_qb)={vssa_hold} v(xdut.xcore.xr9c6_q)={vssa_hold} v(xdut.xcore.xr9c6_qb)={vdd} v(xdut.xcore.xr9c7_q)={vdd} v(xdut.xcore.xr9c7_qb)={vssa_hold}
+ v(xdut.xcore.xr9c8_q)={vssa_hold} v(xdut.xcore.xr9c8_qb)={vdd} v(xdut.xcore.xr9c9_q)={vdd} v(xdut.xcore.xr9c9_qb)={vssa_hold} v(xdut.xcore.xr9c10_q)={vssa_hold} v(xdut.xcore.xr9c10_qb)={vdd} v(xdut.xcore.xr9c11_q)={vdd} v(xdut.xcore.xr9c11_qb)={vssa_hold}
+ v(xdut.xcore.xr9c12_q)={vssa_hold} v(xdut.xcore.xr9c12_qb)={vdd} v(xdut.xcore.xr9c13_q)={vdd} v(xdut.xcore.xr9c13_qb)={vssa_hold} v(xdut.xcore.xr9c14_q)={vssa_hold} v(xdut.xcore.xr9c14_qb)={vdd} v(xdut.xcore.xr9c15_q)={vdd} v(xdut.xcore.xr9c15_qb)={vssa_hold}
.ic v(xdut.xcore.xr10c0_q)={vdd} v(xdut.xcore.xr10c0_qb)={vssa_hold} v(xdut.xcore.xr10c1_q)={vssa_hold} v(xdut.xcore.xr10c1_qb)={vdd} v(xdut.xcore.xr10c2_q)={vdd} v(xdut.xcore.xr10c2_qb)={vssa_hold} v(xdut.xcore.xr10c3_q)={vssa_hold} v(xdut.xcore.xr10c3_qb)={vdd}
+ v(xdut.xcore.xr10c4_q)={vdd} v(xdut.xcore.xr10c4_qb)={vssa_hold} v(xdut.xcore.xr10c5_q)={vssa_hold} v(xdut.xcore.xr10c5_qb)={vdd} v(xdut.xcore.xr10c6_q)={vdd} v(xdut.xcore.xr10c6_qb)={vssa_hold} v(xdut.xcore.xr10c7_q)={vssa_hold} v(xdut.xcore.xr10c7_qb)={vdd}
+ v(xdut.xcore.xr10c8_q)={vdd} v(xdut.xcore.xr10c8_qb)={vssa_hold} v(xdut.xcore.xr10c9_q)={vssa_hold} v(xdut.xcore.xr10c9_qb)={vdd} v(xdut.xcore.xr10c10_q)={vdd} v(xdut.xcore.xr10c10_qb)={vssa_hold} v(xdut.xcore.xr10c11_q)={vssa_hold} v(xdut.xcore.xr10c11_qb)={vdd}
+ v(xdut.xcore.xr10c12_q)={vdd} v(xdut.xcore.xr10c12_qb)={vssa_hold} v(xdut.xcore.xr10c13_q)={vssa_hold} v(xdut.xcore.xr10c13_qb)={vdd} v(xdut.xcore.xr10c14_q)={vdd} v(xdut.xcore.xr10c14_qb)={vssa_hold} v(xdut.xcore.xr10c15_q)={vssa_hold} v(xdut.xcore.xr10c15_qb)={vdd}
.ic v(xdut.xcore.xr11c0_q)={vssa_hold} v(xdut.xcore.xr11c0_qb)={vdd} v(xdut.xcore.xr11c1_q)={vdd} v(xdut.xcore.xr11c1_qb)={vssa_hold} v(xdut.xcore.xr11c2_q)={vssa_hold} v(xdut.xcore.xr11c2_qb)={vdd} v(xdut.xcore.xr11c3_q)={vdd} v(xdut.xcore.xr11c3_qb)={vssa_hold}
+ v(xdut.xcore.xr11c4_q)={vssa_hold} v(xdut.xcore.xr11c4_qb)={vdd} v(xdut.xcore.xr11c5_q)={vdd} v(xdut.xcore.xr11c5_qb)={vssa_hold} v(xdut.xcore.xr11c6_q)={vssa_hold} v(xdut.xcore.xr11c6_qb)={vdd} v(xdut.xcore.xr11c7_q)={vdd} v(xdut.xcore.xr11c7_qb)={vssa_hold}
+ v(xdut.xcore.xr11c8_q)={vssa_hold} v(xdut.xcore.xr11c8_qb)={vdd} v(xdut.xcore.xr11c9_q)={vdd} v(xdut.xcore.xr11c9_qb)={vssa_hold} v(xdut.xcore.xr11c10_q)={vssa_hold} v(xdut.xcore.xr11c10_qb)={vdd} v(xdut.xcore.xr11c11_q)={vdd} v(xdut.xcore.xr11c11_qb)={vssa_hold}
+ v(xdut.xcore.xr11c12_q)={vssa_hold} v(xdut.xcore.xr11c12_qb)={vdd} v(xdut.xcore.xr11c13_q)={vdd} v(xdut.xcore.xr11c13_qb)={vssa_hold} v(xdut.xcore.xr11c14_q)={vssa_hold} v(xdut.xcore.xr11c14_qb)={vdd} v(xdut.xcore.xr11c15_q)={vdd} v(xdut.xcore.xr11c15_qb)={vssa_hold}
.ic v(xdut.xcore.xr12c0_q)={vdd} v(xdut.xcore.xr12c0_qb)={vssa_hold} v(xdut.xcore.xr12c1_q)={vssa_hold} v(xdut.xcore.xr12c1_qb)={vdd} v(xdut.xcore.xr12c2_q)={vdd} v(xdut.xcore.xr12c2_qb)={vssa_hold} v(xdut.xcore.xr12c3_q)={vssa_hold} v(xdut.xcore.xr12c3_qb)={vdd}
+ v(xdut.xcore.xr12c4_q)={vdd} v(xdut.xcore.xr12c4_qb)={vssa_hold} v(xdut.xcore.xr12c5_q)={vssa_hold} v(xdut.xcore.xr12c5_qb)={vdd} v(xdut.xcore.xr12c6_q)={vdd} v(xdut.xcore.xr12c6_qb)={vssa_hold} v(xdut.xcore.xr12c7_q)={vssa_hold} v(xdut.xcore.xr12c7_qb)={vdd}
+ v(xdut.xcore.xr12c8_q)={vdd} v(xdut.xcore.xr12c8_qb)={vssa_hold} v(xdut.xcore.xr12c9_q)={vssa_hold} v(xdut.xcore.xr12c9_qb)={vdd} v(xdut.xcore.xr12c10_q)={vdd} v(xdut.xcore.xr12c10_qb)={vssa_hold} v(xdut.xcore.xr12c11_q)={vssa_hold} v(xdut.xcore.xr12c11_qb)={vdd}
+ v(xdut.xcore.xr12c12_q)={vdd} v(xdut.xcore.xr12c12_qb)={vssa_hold} v(xdut.xcore.xr12c13_q)={vssa_hold} v(xdut.xcore.xr12c13_qb)={vdd} v(xdut.xcore.xr12c14_q)={vdd} v(xdut.xcore.xr12c14_qb)={vssa_hold} v(xdut.xcore.xr12c15_q)={vssa_hold} v(xdut.xcore.xr12c15_qb)={vdd}
.ic v(xdut.xcore.xr13c0_q)={vssa_hold} v(xdut.xcore.xr13c0_qb)={vdd} v(xdut.xcore.xr13c1_q)={vdd} v(xdut.xcore.xr13c1_qb)={vssa_hold} v(xdut.xcore.xr13c2_q)={vssa_hold} v(xdut.xcore.xr13c2_qb)={vdd} v(xdut.xcore.xr13c3_q)={vdd} v(xdut.xcore.xr13c3_qb)={vssa_hold}
+ v(xdut.xcore.xr13c4_q)={vssa_hold} v(xdut.xcore.xr13c4_qb)={vdd} v(xdut.xcore.xr13c5_q)={vdd} v(xdut.xcore.xr13c5_qb)={vssa_hold} v(xdut.xcore.xr13c6_q)={vssa_hold} v(xdut.xcore.xr13c6_qb)={vdd} v(xdut.xcore.xr13c7_q)={vdd} v(xdut.xcore.xr13c7_qb)={vssa_hold}
+ v(xdut.xcore.xr13c8_q)={vssa_hold} v(xdut.xcore.xr13c8_qb)={vdd} v(xdut.xcore.xr13c9_q)={vdd} v(xdut.xcore.xr13c9_qb)={vssa_hold} v(xdut.xcore.xr13c10_q)={vssa_hold} v(xdut.xcore.xr13c10_qb)={vdd} v(xdut.xcore.xr13c11_q)={vdd} v(xdut.xcore.xr13c11_qb)={vssa_hold}
+ v(xdut.xcore.xr13c12_q)={vssa_hold} v(xdut.xcore.xr13c12_qb)={vdd} v(xdut.xcore.xr13c13_q)={vdd} v(xdut.xcore.xr13c13_qb)={vssa_hold} v(xdut.xcore.xr13c14_q)={vssa_hold} v(xdut.xcore.xr13c14_qb)={vdd} v(xdut.xcore.xr13c15_q)={vdd} v(xdut.xcore.xr13c15_qb)={vssa_hold}
.ic v(xdut.xcore.xr14c0_q)={vdd} v(xdut.xcore.xr14c0_qb)={vssa_hold} v(xdut.xcore.xr14c1_q)={vssa_hold} v(xdut.xcore.xr14c1_qb)={vdd} v(xdut.xcore.xr14c2_q)={vdd} v(xdut.xcore.xr14c2_qb)={vssa_hold} v(xdut.xcore.xr14c3_q)={vssa_hold} v(xdut.xcore.xr14c3_qb)={vdd}
+ v(xdut.xcore.xr14c4_q)={vdd} v(xdut.xcore.xr14c4_qb)={vssa_hold} v(xdut.xcore.xr14c5_q)={vssa_hold} v(xdut.xcore.xr14c5_qb)={vdd} v(xdut.xcore.xr14c6_q)={vdd} v(xdut.xcore.xr14c6_qb)={vssa_hold} v(xdut.xcore.xr14c7_q)={vssa_hold} v(xdut.xcore.xr14c7_qb)={vdd}
+ v(xdut.xcore.xr14c8_q)={vdd} v(xdut.xcore.xr14c8_qb)={vssa_hold} v(xdut.xcore.xr14c9_q)={vssa_hold} v(xdut.xcore.xr14c9_qb)={vdd} v(xdut.xcore.xr14c10_q)={vdd} v(xdut.xcore.xr14c10_qb)={vssa_hold} v(xdut.xcore.xr14c11_q)={vssa_hold} v(xdut.xcore.xr14c11_qb)={vdd}
+ v(xdut.xcore.xr14c12_q)={vdd} v(xdut.xcore.xr14c12_qb)={vssa_hold} v(xdut.xcore.xr14c13_q)={vssa_hold} v(xdut.xcore.xr14c13_qb)={vdd} v(xdut.xcore.xr14c14_q)={vdd} v(xdut.xcore.xr14c14_qb)={vssa_hold} v(xdut.xcore.xr14c15_q)={vssa_hold} v(xdut.xcore.xr14c15_qb)={vdd}
.ic v(xdut.xcore.xr15c0_q)={vssa_hold} v(xdut.xcore.xr15c0_qb)={vdd} v(xdut.xcore.xr15c1_q)={vdd} v(xdut.xcore.xr15c1_qb)={vssa_hold} v(xdut.xcore.xr15c2_q)={vssa_hold} v(xdut.xcore.xr15c2_qb)={vdd} v(xdut.xcore.xr15c3_q)={vdd} v(xdut.xcore.xr15c3_qb)={vssa_hold}
+ v(xdut.xcore.xr15c4_q)={vssa_hold} v(xdut.xcore.xr15c4_qb)={vdd} v(xdut.xcore.xr15c5_q)={vdd} v(xdut.xcore.xr15c5_qb)={vssa_hold} v(xdut.xcore.xr15c6_q)={vssa_hold} v(xdut.xcore.xr15c6_qb)={vdd} v(xdut.xcore.xr15c7_q)={vdd} v(xdut.xcore.xr15c7_qb)={vssa_hold}
+ v(xdut.xcore.xr15c8_q)={vssa_hold} v(xdut.xcore.xr15c8_qb)={vdd} v(xdut.xcore.xr15c9_q)={vdd} v(xdut.xcore.xr15c9_qb)={vssa_hold} v(xdut.xcore.xr15c10_q)={vssa_hold} v(xdut.xcore.xr15c10_qb)={vdd} v(xdut.xcore.xr15c11_q)={vdd} v(xdut.xcore.xr15c11_qb)={vssa_hold}
+ v(xdut.xcore.xr15c12_q)={vssa_hold} v(xdut.xcore.xr15c12_qb)={vdd} v(xdut.xcore.xr15c13_q)={vdd} v(xdut.xcore.xr15c13_qb)={vssa_hold} v(xdut.xcore.xr15c14_q)={vssa_hold} v(xdut.xcore.xr15c14_qb)={vdd} v(xdut.xcore.xr15c15_q)={vdd} v(xdut.xcore.xr15c15_qb)={vssa_hold}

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
    save xdut.xcore.xr{$rr}c{$cc}_q xdut.xcore.xr{$rr}c{$cc}_qb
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
      meas tran node_end find v(xdut.xcore.xr{$rr}c{$cc}_{$side}) at=$&t_dis_fall
      let missing = missing + (node_end eq unset)
      let discharge_max = max(discharge_max, abs(node_end))
      if node_end lt 0.05
        let t_cross = unset
        meas tran t_cross when v(xdut.xcore.xr{$rr}c{$cc}_{$side})=0.05 fall=last td=$&t_dis_rise to=$&t_dis_fall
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
