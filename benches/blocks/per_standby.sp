Decoder and timer standby current
.include ../../circuits/puf_timer.sp
.include ../../circuits/puf_rowdec.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Each block has its own supply so that the split can be read. Supplies and ACLK ramp up in the
* first nanosecond, because the full-supply operating point does not converge at ss_cold.
vtimer vdd_timer 0 pwl 0 0 1n {vdd}
vdecoder vdd_decoder 0 pwl 0 0 1n {vdd}
vss vss 0 0

* IDLE INPUTS
* ACLK high, RD, WR and DIS low, row 0 and all data low, as the controller leaves them in the hold.
vaclk aclk_src 0 pwl 0 0 1n {vdd}
vlow low_src 0 0
raclk aclk_src aclk 200
rrd low_src rd 200
rwr low_src wr 200
rdis low_src dis 200
rdata0 low_src d0 200
rdata1 low_src d1 200
rdata2 low_src d2 200
rdata3 low_src d3 200
rdata4 low_src d4 200
rdata5 low_src d5 200
rdata6 low_src d6 200
rdata7 low_src d7 200
rdata8 low_src d8 200
rdata9 low_src d9 200
rdata10 low_src d10 200
rdata11 low_src d11 200
rdata12 low_src d12 200
rdata13 low_src d13 200
rdata14 low_src d14 200
rdata15 low_src d15 200
rrow0 low_src row0 200
rrow1 low_src row1 200
rrow2 low_src row2 200
rrow3 low_src row3 200

xtimer aclk rd wr dis d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pch_n wle wen sae le dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15 vdd_timer vss puf_timer
xdecoder row0 row1 row2 row3 wle dis
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decoder vss puf_rowdec

* LOADS
* Capacitance only, since no load switches here.
cpch pch_n vss 80f
cwen wen vss 60f
csae sae vss 110f
cle le vss 30f
cwl0 wl0 vss 35f
cwl1 wl1 vss 35f
cwl2 wl2 vss 35f
cwl3 wl3 vss 35f
cwl4 wl4 vss 35f
cwl5 wl5 vss 35f
cwl6 wl6 vss 35f
cwl7 wl7 vss 35f
cwl8 wl8 vss 35f
cwl9 wl9 vss 35f
cwl10 wl10 vss 35f
cwl11 wl11 vss 35f
cwl12 wl12 vss 35f
cwl13 wl13 vss 35f
cwl14 wl14 vss 35f
cwl15 wl15 vss 35f

.control
set num_threads=1
save i(vtimer) i(vdecoder) v(pch_n) v(le)
tran 10n 3000n
meas tran timer_current avg i(vtimer) from=1000n to=3000n
meas tran decoder_current avg i(vdecoder) from=1000n to=3000n
meas tran pch_idle find v(pch_n) at=3000n
meas tran le_idle find v(le) at=3000n
let timer_na = -timer_current*1e9
let decoder_na = -decoder_current*1e9
let standby_na = timer_na + decoder_na
let pch_idle_v = pch_idle
let le_idle_v = le_idle
print timer_na decoder_na standby_na pch_idle_v le_idle_v
.endc
.end
