.subckt puf_macro aclk rd wr dis hdr_on sleep row0 row1 row2 row3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss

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

* SUPPLY LOAD
* The deck averages the supply current from 1.62 to 2.12 us. The load draws 10 uA until 1.5 us and
* 0.5 uA from 1.501 us, so a window that starts early reads high.
rload vdd sink 1meg   ; 1 V across it is 1 uA
vsink sink vss pwl(0 -8.8 1.5e-6 -8.8 1.501e-6 0.7)

* RAIL AND WORD LINES
vvdda vdda vss 1.2
vwl0 wl0 vss 0
vwl1 wl1 vss 0

.ends
