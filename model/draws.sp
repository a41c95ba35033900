Humvert model: mismatch draws of the extracted core
.include draw_seed.inc
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The core is instantiated as in the ramp deck, which holds no other MOS device, so ngspice draws
* the same values in the same order. draw_seed.inc is empty for the corner's own seed; an .option
* seed there comes before the header's and wins.
vsupply vdd 0 {vdd}
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen sae
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdda vssa vdd 0
+ puf_core

.control
set num_threads=1
set width=400
show all : delvto factuo w l > draws.txt
echo "result draws_written corner 1"
quit 0
.endc
.end
