Humvert read access of the core with decoder and timer
.include ../circuits/puf_core.sp

* SUPPLY
vsupply vdd 0 {vdd}

* PINS
* Row 0 is read with ACLK low from 10 to 20 ns and row 1 from 30 ns to the end. The row address
* changes 2 ns after ACLK rises, once the word line is down, because no input latch holds it here.
vaclk aclk_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0)
raclk aclk_source aclk 200
vrd rd_source 0 {vdd}
rrd rd_source rd 200
vrow0 row0_source 0 pwl(0 0 22n 0 22.1n {vdd})
rrow0 row0_source row0 200
vhdr_on hdr_on_source 0 {vdd}
rhdr_on hdr_on_source hdr_on 200
vsleep sleep_source 0 0
rsleep sleep_source sleep 200
rhold_en sleep_source hold_en 200

* IDLE PINS
rwr wr 0 200
rdis dis 0 200
rwl_park wl_park 0 200
rrow1 row1 0 200
rrow2 row2 0 200
rrow3 row3 0 200
rd0 d0 0 200
rd1 d1 0 200
rd2 d2 0 200
rd3 d3 0 200
rd4 d4 0 200
rd5 d5 0 200
rd6 d6 0 200
rd7 d7 0 200
rd8 d8 0 200
rd9 d9 0 200
rd10 d10 0 200
rd11 d11 0 200
rd12 d12 0 200
rd13 d13 0 200
rd14 d14 0 200
rd15 d15 0 200

* BLOCKS
* The header, footer and sleep switch are on from the start, so VDDA, VSSA and VDDP carry their drop at
* the read current and there is no ramp.
xheader vdd vdda hdr_on 0 puf_header
xfooter vssa hold_en vdd 0 puf_footer
xsleep sleep vddp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wen sae pch_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 puf_sleep
xtimer aclk_buf rd wr dis d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pch_n wle wen sae le dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15 vddp 0 puf_timer
xrowdec row0 row1 row2 row3 wle dis wl_park
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 puf_rowdec
xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen sae
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15
+ sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 sense8 sense9 sense10 sense11 sense12 sense13 sense14 sense15
+ vdda vssa vddp 0
+ puf_core

* INPUT BUFFER
* ACLK reaches the timer through the macro's input buffer, so aclk stands for the macro's pin.
xib_aclk aclk_buf aclk vddp 0 sg13g2_buf_2

* OUTPUT BUFFERS
xob_q0 q0 sense0 vddp 0 sg13g2_buf_1
xob_q1 q1 sense1 vddp 0 sg13g2_buf_1
xob_q2 q2 sense2 vddp 0 sg13g2_buf_1
xob_q3 q3 sense3 vddp 0 sg13g2_buf_1
xob_q4 q4 sense4 vddp 0 sg13g2_buf_1
xob_q5 q5 sense5 vddp 0 sg13g2_buf_1
xob_q6 q6 sense6 vddp 0 sg13g2_buf_1
xob_q7 q7 sense7 vddp 0 sg13g2_buf_1
xob_q8 q8 sense8 vddp 0 sg13g2_buf_1
xob_q9 q9 sense9 vddp 0 sg13g2_buf_1
xob_q10 q10 sense10 vddp 0 sg13g2_buf_1
xob_q11 q11 sense11 vddp 0 sg13g2_buf_1
xob_q12 q12 sense12 vddp 0 sg13g2_buf_1
xob_q13 q13 sense13 vddp 0 sg13g2_buf_1
xob_q14 q14 sense14 vddp 0 sg13g2_buf_1
xob_q15 q15 sense15 vddp 0 sg13g2_buf_1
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

* CHECKERBOARD
* A cell holds 1 when its row and column add up to an even number, so row 0 reads 0x5555 and
* row 1 reads 0xAAAA. Only q is set, and its inverter pulls qb to the other rail.
.ic v(xcore.xr0c0_q)={vdd} v(xcore.xr0c1_q)=0 v(xcore.xr0c2_q)={vdd} v(xcore.xr0c3_q)=0 v(xcore.xr0c4_q)={vdd} v(xcore.xr0c5_q)=0 v(xcore.xr0c6_q)={vdd} v(xcore.xr0c7_q)=0
+ v(xcore.xr0c8_q)={vdd} v(xcore.xr0c9_q)=0 v(xcore.xr0c10_q)={vdd} v(xcore.xr0c11_q)=0 v(xcore.xr0c12_q)={vdd} v(xcore.xr0c13_q)=0 v(xcore.xr0c14_q)={vdd} v(xcore.xr0c15_q)=0
.ic v(xcore.xr1c0_q)=0 v(xcore.xr1c1_q)={vdd} v(xcore.xr1c2_q)=0 v(xcore.xr1c3_q)={vdd} v(xcore.xr1c4_q)=0 v(xcore.xr1c5_q)={vdd} v(xcore.xr1c6_q)=0 v(xcore.xr1c7_q)={vdd}
+ v(xcore.xr1c8_q)=0 v(xcore.xr1c9_q)={vdd} v(xcore.xr1c10_q)=0 v(xcore.xr1c11_q)={vdd} v(xcore.xr1c12_q)=0 v(xcore.xr1c13_q)={vdd} v(xcore.xr1c14_q)=0 v(xcore.xr1c15_q)={vdd}
.ic v(xcore.xr2c0_q)={vdd} v(xcore.xr2c1_q)=0 v(xcore.xr2c2_q)={vdd} v(xcore.xr2c3_q)=0 v(xcore.xr2c4_q)={vdd} v(xcore.xr2c5_q)=0 v(xcore.xr2c6_q)={vdd} v(xcore.xr2c7_q)=0
+ v(xcore.xr2c8_q)={vdd} v(xcore.xr2c9_q)=0 v(xcore.xr2c10_q)={vdd} v(xcore.xr2c11_q)=0 v(xcore.xr2c12_q)={vdd} v(xcore.xr2c13_q)=0 v(xcore.xr2c14_q)={vdd} v(xcore.xr2c15_q)=0
.ic v(xcore.xr3c0_q)=0 v(xcore.xr3c1_q)={vdd} v(xcore.xr3c2_q)=0 v(xcore.xr3c3_q)={vdd} v(xcore.xr3c4_q)=0 v(xcore.xr3c5_q)={vdd} v(xcore.xr3c6_q)=0 v(xcore.xr3c7_q)={vdd}
+ v(xcore.xr3c8_q)=0 v(xcore.xr3c9_q)={vdd} v(xcore.xr3c10_q)=0 v(xcore.xr3c11_q)={vdd} v(xcore.xr3c12_q)=0 v(xcore.xr3c13_q)={vdd} v(xcore.xr3c14_q)=0 v(xcore.xr3c15_q)={vdd}
.ic v(xcore.xr4c0_q)={vdd} v(xcore.xr4c1_q)=0 v(xcore.xr4c2_q)={vdd} v(xcore.xr4c3_q)=0 v(xcore.xr4c4_q)={vdd} v(xcore.xr4c5_q)=0 v(xcore.xr4c6_q)={vdd} v(xcore.xr4c7_q)=0
+ v(xcore.xr4c8_q)={vdd} v(xcore.xr4c9_q)=0 v(xcore.xr4c10_q)={vdd} v(xcore.xr4c11_q)=0 v(xcore.xr4c12_q)={vdd} v(xcore.xr4c13_q)=0 v(xcore.xr4c14_q)={vdd} v(xcore.xr4c15_q)=0
.ic v(xcore.xr5c0_q)=0 v(xcore.xr5c1_q)={vdd} v(xcore.xr5c2_q)=0 v(xcore.xr5c3_q)={vdd} v(xcore.xr5c4_q)=0 v(xcore.xr5c5_q)={vdd} v(xcore.xr5c6_q)=0 v(xcore.xr5c7_q)={vdd}
+ v(xcore.xr5c8_q)=0 v(xcore.xr5c9_q)={vdd} v(xcore.xr5c10_q)=0 v(xcore.xr5c11_q)={vdd} v(xcore.xr5c12_q)=0 v(xcore.xr5c13_q)={vdd} v(xcore.xr5c14_q)=0 v(xcore.xr5c15_q)={vdd}
.ic v(xcore.xr6c0_q)={vdd} v(xcore.xr6c1_q)=0 v(xcore.xr6c2_q)={vdd} v(xcore.xr6c3_q)=0 v(xcore.xr6c4_q)={vdd} v(xcore.xr6c5_q)=0 v(xcore.xr6c6_q)={vdd} v(xcore.xr6c7_q)=0
+ v(xcore.xr6c8_q)={vdd} v(xcore.xr6c9_q)=0 v(xcore.xr6c10_q)={vdd} v(xcore.xr6c11_q)=0 v(xcore.xr6c12_q)={vdd} v(xcore.xr6c13_q)=0 v(xcore.xr6c14_q)={vdd} v(xcore.xr6c15_q)=0
.ic v(xcore.xr7c0_q)=0 v(xcore.xr7c1_q)={vdd} v(xcore.xr7c2_q)=0 v(xcore.xr7c3_q)={vdd} v(xcore.xr7c4_q)=0 v(xcore.xr7c5_q)={vdd} v(xcore.xr7c6_q)=0 v(xcore.xr7c7_q)={vdd}
+ v(xcore.xr7c8_q)=0 v(xcore.xr7c9_q)={vdd} v(xcore.xr7c10_q)=0 v(xcore.xr7c11_q)={vdd} v(xcore.xr7c12_q)=0 v(xcore.xr7c13_q)={vdd} v(xcore.xr7c14_q)=0 v(xcore.xr7c15_q)={vdd}
.ic v(xcore.xr8c0_q)={vdd} v(xcore.xr8c1_q)=0 v(xcore.xr8c2_q)={vdd} v(xcore.xr8c3_q)=0 v(xcore.xr8c4_q)={vdd} v(xcore.xr8c5_q)=0 v(xcore.xr8c6_q)={vdd} v(xcore.xr8c7_q)=0
+ v(xcore.xr8c8_q)={vdd} v(xcore.xr8c9_q)=0 v(xcore.xr8c10_q)={vdd} v(xcore.xr8c11_q)=0 v(xcore.xr8c12_q)={vdd} v(xcore.xr8c13_q)=0 v(xcore.xr8c14_q)={vdd} v(xcore.xr8c15_q)=0
.ic v(xcore.xr9c0_q)=0 v(xcore.xr9c1_q)={vdd} v(xcore.xr9c2_q)=0 v(xcore.xr9c3_q)={vdd} v(xcore.xr9c4_q)=0 v(xcore.xr9c5_q)={vdd} v(xcore.xr9c6_q)=0 v(xcore.xr9c7_q)={vdd}
+ v(xcore.xr9c8_q)=0 v(xcore.xr9c9_q)={vdd} v(xcore.xr9c10_q)=0 v(xcore.xr9c11_q)={vdd} v(xcore.xr9c12_q)=0 v(xcore.xr9c13_q)={vdd} v(xcore.xr9c14_q)=0 v(xcore.xr9c15_q)={vdd}
.ic v(xcore.xr10c0_q)={vdd} v(xcore.xr10c1_q)=0 v(xcore.xr10c2_q)={vdd} v(xcore.xr10c3_q)=0 v(xcore.xr10c4_q)={vdd} v(xcore.xr10c5_q)=0 v(xcore.xr10c6_q)={vdd} v(xcore.xr10c7_q)=0
+ v(xcore.xr10c8_q)={vdd} v(xcore.xr10c9_q)=0 v(xcore.xr10c10_q)={vdd} v(xcore.xr10c11_q)=0 v(xcore.xr10c12_q)={vdd} v(xcore.xr10c13_q)=0 v(xcore.xr10c14_q)={vdd} v(xcore.xr10c15_q)=0
.ic v(xcore.xr11c0_q)=0 v(xcore.xr11c1_q)={vdd} v(xcore.xr11c2_q)=0 v(xcore.xr11c3_q)={vdd} v(xcore.xr11c4_q)=0 v(xcore.xr11c5_q)={vdd} v(xcore.xr11c6_q)=0 v(xcore.xr11c7_q)={vdd}
+ v(xcore.xr11c8_q)=0 v(xcore.xr11c9_q)={vdd} v(xcore.xr11c10_q)=0 v(xcore.xr11c11_q)={vdd} v(xcore.xr11c12_q)=0 v(xcore.xr11c13_q)={vdd} v(xcore.xr11c14_q)=0 v(xcore.xr11c15_q)={vdd}
.ic v(xcore.xr12c0_q)={vdd} v(xcore.xr12c1_q)=0 v(xcore.xr12c2_q)={vdd} v(xcore.xr12c3_q)=0 v(xcore.xr12c4_q)={vdd} v(xcore.xr12c5_q)=0 v(xcore.xr12c6_q)={vdd} v(xcore.xr12c7_q)=0
+ v(xcore.xr12c8_q)={vdd} v(xcore.xr12c9_q)=0 v(xcore.xr12c10_q)={vdd} v(xcore.xr12c11_q)=0 v(xcore.xr12c12_q)={vdd} v(xcore.xr12c13_q)=0 v(xcore.xr12c14_q)={vdd} v(xcore.xr12c15_q)=0
.ic v(xcore.xr13c0_q)=0 v(xcore.xr13c1_q)={vdd} v(xcore.xr13c2_q)=0 v(xcore.xr13c3_q)={vdd} v(xcore.xr13c4_q)=0 v(xcore.xr13c5_q)={vdd} v(xcore.xr13c6_q)=0 v(xcore.xr13c7_q)={vdd}
+ v(xcore.xr13c8_q)=0 v(xcore.xr13c9_q)={vdd} v(xcore.xr13c10_q)=0 v(xcore.xr13c11_q)={vdd} v(xcore.xr13c12_q)=0 v(xcore.xr13c13_q)={vdd} v(xcore.xr13c14_q)=0 v(xcore.xr13c15_q)={vdd}
.ic v(xcore.xr14c0_q)={vdd} v(xcore.xr14c1_q)=0 v(xcore.xr14c2_q)={vdd} v(xcore.xr14c3_q)=0 v(xcore.xr14c4_q)={vdd} v(xcore.xr14c5_q)=0 v(xcore.xr14c6_q)={vdd} v(xcore.xr14c7_q)=0
+ v(xcore.xr14c8_q)={vdd} v(xcore.xr14c9_q)=0 v(xcore.xr14c10_q)={vdd} v(xcore.xr14c11_q)=0 v(xcore.xr14c12_q)={vdd} v(xcore.xr14c13_q)=0 v(xcore.xr14c14_q)={vdd} v(xcore.xr14c15_q)=0
.ic v(xcore.xr15c0_q)=0 v(xcore.xr15c1_q)={vdd} v(xcore.xr15c2_q)=0 v(xcore.xr15c3_q)={vdd} v(xcore.xr15c4_q)=0 v(xcore.xr15c5_q)={vdd} v(xcore.xr15c6_q)=0 v(xcore.xr15c7_q)={vdd}
+ v(xcore.xr15c8_q)=0 v(xcore.xr15c9_q)={vdd} v(xcore.xr15c10_q)=0 v(xcore.xr15c11_q)={vdd} v(xcore.xr15c12_q)=0 v(xcore.xr15c13_q)={vdd} v(xcore.xr15c14_q)=0 v(xcore.xr15c15_q)={vdd}

* SENSE LATCHES
* Every latch starts at the inverse of row 0, so each output switches in both reads. Left to the
* operating point, the latches can sit mid-rail.
.ic v(sense0)=0 v(sense1)={vdd} v(sense2)=0 v(sense3)={vdd} v(sense4)=0 v(sense5)={vdd} v(sense6)=0 v(sense7)={vdd}
+ v(sense8)=0 v(sense9)={vdd} v(sense10)=0 v(sense11)={vdd} v(sense12)=0 v(sense13)={vdd} v(sense14)=0 v(sense15)={vdd}
.ic v(xcore.qb0)={vdd} v(xcore.qb1)=0 v(xcore.qb2)={vdd} v(xcore.qb3)=0 v(xcore.qb4)={vdd} v(xcore.qb5)=0 v(xcore.qb6)={vdd} v(xcore.qb7)=0
+ v(xcore.qb8)={vdd} v(xcore.qb9)=0 v(xcore.qb10)={vdd} v(xcore.qb11)=0 v(xcore.qb12)={vdd} v(xcore.qb13)=0 v(xcore.qb14)={vdd} v(xcore.qb15)=0

* SOLVER
* At the default charge tolerance (1e-14 C) the step does not follow the bit lines and the sense
* amplifiers, and the access came out 18% long at ss_cold. chgtol 1e-16 with trtol 7 lands within
* 5 ps of chgtol 1e-18 with trtol 1 in two thirds of the time of chgtol 1e-18 with trtol 3.
* On the extracted core the operating point at ss_cold found a singular matrix at a storage node
* without rshunt, whose 1 pA a volt is nothing against the read currents.
.option chgtol=1e-16 trtol=7 klu rshunt=1e12

.control
set num_threads=1
set numdgt=10

* SAVES
save v(vdd) i(vsupply) aclk rd row0 vdda vssa vddp pch_n wl0 wl1 sae
let c = 0
while c < 16
  set cc = "$&c"
  save sense{$cc} q{$cc} xcore.bl{$cc} xcore.blb{$cc}
  let c = c + 1
end

tran 0.5n 40n

* RUN END
* A stopped run keeps its vectors up to the last point and a failed measure its old value, so a
* run that did not reach its end prints no figure.
let t_last = time[length(time)-1]
if t_last < 39.9e-9
  echo "run stopped at $&t_last s"
  quit 1
end

* MEASURE GUARD
* Every measure starts from this value, and a measure that still holds it has failed.
let unset = -1e30
let missing = 0

* READS
* Read k selects row k with ACLK falling at 10 + 20k ns, and its outputs are taken 0.5 ns before
* ACLK rises again. The pin delay runs from that ACLK fall to Q after its output buffer.
let vdd_level = unset
meas tran vdd_level find v(vdd) at=5n
let missing = missing + (vdd_level eq unset)
let half = vdd_level / 2
let access_worst = 0
let pin_worst = 0
let read_errors = 0
let split_sum = 0
let k = 0
while k < 2
  set kk = "$&k"
  let t_start = 5e-9 + 20e-9 * k
  let t_probe = 19.5e-9 + 20e-9 * k
  let t_clock = unset
  meas tran t_clock when v(aclk)=$&half fall=1 td=$&t_start
  let missing = missing + (t_clock eq unset)
  let t_wordline = unset
  meas tran t_wordline when v(wl{$kk})=$&half rise=1 td=$&t_start
  let missing = missing + (t_wordline eq unset)
  let t_sense = unset
  meas tran t_sense when v(sae)=$&half rise=1 td=$&t_start
  let missing = missing + (t_sense eq unset)
  let c = 0
  while c < 16
    set cc = "$&c"
    let t_out = unset
    meas tran t_out when v(sense{$cc})=$&half cross=1 td=$&t_wordline
    let missing = missing + (t_out eq unset)
    let access_worst = max(access_worst, t_out - t_wordline)
    let t_pin = unset
    meas tran t_pin when v(q{$cc})=$&half cross=1 td=$&t_clock
    let missing = missing + (t_pin eq unset)
    let pin_worst = max(pin_worst, t_pin - t_clock)
    let bit_line = unset
    meas tran bit_line find v(xcore.bl{$cc}) at=$&t_sense
    let missing = missing + (bit_line eq unset)
    let bit_line_bar = unset
    meas tran bit_line_bar find v(xcore.blb{$cc}) at=$&t_sense
    let missing = missing + (bit_line_bar eq unset)
    let split_sum = split_sum + abs(bit_line - bit_line_bar)
    let level = unset
    meas tran level find v(sense{$cc}) at=$&t_probe
    let missing = missing + (level eq unset)
    let expected = (c + k + 1) - 2 * floor((c + k + 1) / 2)
    let read_errors = read_errors + ((level gt half) ne expected)
    let c = c + 1
  end
  let k = k + 1
end
let access_ns = access_worst * 1e9
let aclk_to_q_ns = pin_worst * 1e9
let split_mv = split_sum / 32 * 1000

* RAILS
* Lowest VDDP and highest VSSA over both accesses.
let vddp_low = unset
meas tran vddp_low min v(vddp) from=5n to=40n
let missing = missing + (vddp_low eq unset)
let vssa_high = unset
meas tran vssa_high max v(vssa) from=5n to=40n
let missing = missing + (vssa_high eq unset)
let vddp_drop_pct = (vdd_level - vddp_low) / vdd_level * 100
let vssa_rise_mv = vssa_high * 1000

if missing > 0
  echo "$&missing measures failed"
  quit 1
end

* FIGURES
echo "access_ns = $&access_ns"
echo "aclk_to_q_ns = $&aclk_to_q_ns"
echo "split_mv = $&split_mv"
echo "read_errors = $&read_errors"
echo "vddp_drop_pct = $&vddp_drop_pct"
echo "vssa_rise_mv = $&vssa_rise_mv"
.endc
.end
