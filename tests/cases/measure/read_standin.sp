.subckt puf_macro aclk rd wr dis hdr_on row0 row1 row2 row3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss

* Row 0 holds 0x5555 and row 1 holds 0xAAAA, and a 1 reads as a high sense output. The deck writes at
* 1.12 and 1.14 us and reads row 0, row 1 and row 0 again at 1.16, 1.18 and 1.20 us. ACLK falls 10 ns
* into each access, and the word line crosses half the rail 0.25 ns after that. Each sense output
* crosses half the rail its access time later (aN in the row 1 read, bN in the second row 0 read);
* the case sets aN and bN.
.param t_read0=1.17025e-6 t_read1=1.19025e-6 t_read2=1.21025e-6

* OUTPUT LOADS
* The deck drives every input through 200 ohm, so only the outputs need a DC path.
rq0 q0 vss 1g
rq1 q1 vss 1g
rq2 q2 vss 1g
rq3 q3 vss 1g
rq4 q4 vss 1g
rq5 q5 vss 1g
rq6 q6 vss 1g
rq7 q7 vss 1g
rq8 q8 vss 1g
rq9 q9 vss 1g
rq10 q10 vss 1g
rq11 q11 vss 1g
rq12 q12 vss 1g
rq13 q13 vss 1g
rq14 q14 vss 1g
rq15 q15 vss 1g

* RAIL, WORD LINES AND SENSE ENABLE
vvdda vdda vss 1.2
vwl0 wl0 vss pwl(0 0 1.1302e-6 0 1.1303e-6 1.2 1.1398e-6 1.2 1.1399e-6 0
+ 1.1702e-6 0 1.1703e-6 1.2 1.1798e-6 1.2 1.1799e-6 0 1.2102e-6 0 1.2103e-6 1.2 1.2198e-6 1.2 1.2199e-6 0)
vwl1 wl1 vss pwl(0 0 1.1502e-6 0 1.1503e-6 1.2 1.1598e-6 1.2 1.1599e-6 0
+ 1.1902e-6 0 1.1903e-6 1.2 1.1998e-6 1.2 1.1999e-6 0)
vsae sae vss pwl(0 0 1.1720e-6 0 1.1721e-6 1.2 1.1798e-6 1.2 1.1799e-6 0
+ 1.1920e-6 0 1.1921e-6 1.2 1.1998e-6 1.2 1.1999e-6 0 1.2120e-6 0 1.2121e-6 1.2 1.2198e-6 1.2 1.2199e-6 0)

* SENSE OUTPUTS
* 100 ps edges centred on the crossing, so that the crossing falls exactly at the access time.
vsense0 sense0 vss pwl(0 0 {t_read0+1.55e-9} 0 {t_read0+1.65e-9} 1.2
+ {t_read1+a0-50e-12} 1.2 {t_read1+a0+50e-12} 0 {t_read2+b0-50e-12} 0 {t_read2+b0+50e-12} 1.2)
vsense1 sense1 vss pwl(0 0
+ {t_read1+a1-50e-12} 0 {t_read1+a1+50e-12} 1.2 {t_read2+b1-50e-12} 1.2 {t_read2+b1+50e-12} 0)
vsense2 sense2 vss pwl(0 0 {t_read0+1.55e-9} 0 {t_read0+1.65e-9} 1.2
+ {t_read1+a2-50e-12} 1.2 {t_read1+a2+50e-12} 0 {t_read2+b2-50e-12} 0 {t_read2+b2+50e-12} 1.2)
vsense3 sense3 vss pwl(0 0
+ {t_read1+a3-50e-12} 0 {t_read1+a3+50e-12} 1.2 {t_read2+b3-50e-12} 1.2 {t_read2+b3+50e-12} 0)
vsense4 sense4 vss pwl(0 0 {t_read0+1.55e-9} 0 {t_read0+1.65e-9} 1.2
+ {t_read1+a4-50e-12} 1.2 {t_read1+a4+50e-12} 0 {t_read2+b4-50e-12} 0 {t_read2+b4+50e-12} 1.2)
vsense5 sense5 vss pwl(0 0
+ {t_read1+a5-50e-12} 0 {t_read1+a5+50e-12} 1.2 {t_read2+b5-50e-12} 1.2 {t_read2+b5+50e-12} 0)
vsense6 sense6 vss pwl(0 0 {t_read0+1.55e-9} 0 {t_read0+1.65e-9} 1.2
+ {t_read1+a6-50e-12} 1.2 {t_read1+a6+50e-12} 0 {t_read2+b6-50e-12} 0 {t_read2+b6+50e-12} 1.2)
vsense7 sense7 vss pwl(0 0
+ {t_read1+a7-50e-12} 0 {t_read1+a7+50e-12} 1.2 {t_read2+b7-50e-12} 1.2 {t_read2+b7+50e-12} 0)
vsense8 sense8 vss pwl(0 0 {t_read0+1.55e-9} 0 {t_read0+1.65e-9} 1.2
+ {t_read1+a8-50e-12} 1.2 {t_read1+a8+50e-12} 0 {t_read2+b8-50e-12} 0 {t_read2+b8+50e-12} 1.2)
vsense9 sense9 vss pwl(0 0
+ {t_read1+a9-50e-12} 0 {t_read1+a9+50e-12} 1.2 {t_read2+b9-50e-12} 1.2 {t_read2+b9+50e-12} 0)
vsense10 sense10 vss pwl(0 0 {t_read0+1.55e-9} 0 {t_read0+1.65e-9} 1.2
+ {t_read1+a10-50e-12} 1.2 {t_read1+a10+50e-12} 0 {t_read2+b10-50e-12} 0 {t_read2+b10+50e-12} 1.2)
vsense11 sense11 vss pwl(0 0
+ {t_read1+a11-50e-12} 0 {t_read1+a11+50e-12} 1.2 {t_read2+b11-50e-12} 1.2 {t_read2+b11+50e-12} 0)
vsense12 sense12 vss pwl(0 0 {t_read0+1.55e-9} 0 {t_read0+1.65e-9} 1.2
+ {t_read1+a12-50e-12} 1.2 {t_read1+a12+50e-12} 0 {t_read2+b12-50e-12} 0 {t_read2+b12+50e-12} 1.2)
vsense13 sense13 vss pwl(0 0
+ {t_read1+a13-50e-12} 0 {t_read1+a13+50e-12} 1.2 {t_read2+b13-50e-12} 1.2 {t_read2+b13+50e-12} 0)
vsense14 sense14 vss pwl(0 0 {t_read0+1.55e-9} 0 {t_read0+1.65e-9} 1.2
+ {t_read1+a14-50e-12} 1.2 {t_read1+a14+50e-12} 0 {t_read2+b14-50e-12} 0 {t_read2+b14+50e-12} 1.2)
vsense15 sense15 vss pwl(0 0
+ {t_read1+a15-50e-12} 0 {t_read1+a15+50e-12} 1.2 {t_read2+b15-50e-12} 1.2 {t_read2+b15+50e-12} 0)

* CORE
xcore vss standin_core

.subckt standin_core vss
* Every column shows a 120 mV split at each sense enable.
vbl0 bl0 vss 1.2
vblb0 blb0 vss 1.08
vbl1 bl1 vss 1.2
vblb1 blb1 vss 1.08
vbl2 bl2 vss 1.2
vblb2 blb2 vss 1.08
vbl3 bl3 vss 1.2
vblb3 blb3 vss 1.08
vbl4 bl4 vss 1.2
vblb4 blb4 vss 1.08
vbl5 bl5 vss 1.2
vblb5 blb5 vss 1.08
vbl6 bl6 vss 1.2
vblb6 blb6 vss 1.08
vbl7 bl7 vss 1.2
vblb7 blb7 vss 1.08
vbl8 bl8 vss 1.2
vblb8 blb8 vss 1.08
vbl9 bl9 vss 1.2
vblb9 blb9 vss 1.08
vbl10 bl10 vss 1.2
vblb10 blb10 vss 1.08
vbl11 bl11 vss 1.2
vblb11 blb11 vss 1.08
vbl12 bl12 vss 1.2
vblb12 blb12 vss 1.08
vbl13 bl13 vss 1.2
vblb13 blb13 vss 1.08
vbl14 bl14 vss 1.2
vblb14 blb14 vss 1.08
vbl15 bl15 vss 1.2
vblb15 blb15 vss 1.08
.ends

.ends
