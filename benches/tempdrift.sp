Humvert power-up state against temperature
.include ../circuits/puf_macro.sp
.include ../circuits/puf_core.sp
* PINS
* The source feeds VDD directly. Behind 0.2 to 2 ohm, with or without decoupling, the first
* rail ramp of the whole macro stopped with 'timestep too small' on node vdd.
vsupply vdd 0 {vdd}
vaclk aclk_source 0 pwl(0 {1*vdd})
raclk aclk_source aclk 200
vrd rd_source 0 pwl(0 {0*vdd})
rrd rd_source rd 200
vwr wr_source 0 pwl(0 {0*vdd})
rwr wr_source wr 200
vdis dis_source 0 pwl(0 {1*vdd} 1.0000e-07 {1*vdd} 1.0010e-07 {0*vdd})
rdis dis_source dis 200
vhdr_on hdr_on_source 0 pwl(0 {0*vdd} 1.2000e-07 {0*vdd} 1.2010e-07 {1*vdd})
rhdr_on hdr_on_source hdr_on 200
vsleep sleep_source 0 0
rsleep sleep_source sleep 200
vrow0 row0_source 0 pwl(0 {0*vdd})
rrow0 row0_source row0 200
vrow1 row1_source 0 pwl(0 {0*vdd})
rrow1 row1_source row1 200
vrow2 row2_source 0 pwl(0 {0*vdd})
rrow2 row2_source row2 200
vrow3 row3_source 0 pwl(0 {0*vdd})
rrow3 row3_source row3 200
vd0 d0_source 0 pwl(0 {0*vdd})
rd0 d0_source d0 200
vd1 d1_source 0 pwl(0 {0*vdd})
rd1 d1_source d1 200
vd2 d2_source 0 pwl(0 {0*vdd})
rd2 d2_source d2 200
vd3 d3_source 0 pwl(0 {0*vdd})
rd3 d3_source d3 200
vd4 d4_source 0 pwl(0 {0*vdd})
rd4 d4_source d4 200
vd5 d5_source 0 pwl(0 {0*vdd})
rd5 d5_source d5 200
vd6 d6_source 0 pwl(0 {0*vdd})
rd6 d6_source d6 200
vd7 d7_source 0 pwl(0 {0*vdd})
rd7 d7_source d7 200
vd8 d8_source 0 pwl(0 {0*vdd})
rd8 d8_source d8 200
vd9 d9_source 0 pwl(0 {0*vdd})
rd9 d9_source d9 200
vd10 d10_source 0 pwl(0 {0*vdd})
rd10 d10_source d10 200
vd11 d11_source 0 pwl(0 {0*vdd})
rd11 d11_source d11 200
vd12 d12_source 0 pwl(0 {0*vdd})
rd12 d12_source d12 200
vd13 d13_source 0 pwl(0 {0*vdd})
rd13 d13_source d13 200
vd14 d14_source 0 pwl(0 {0*vdd})
rd14 d14_source d14 200
vd15 d15_source 0 pwl(0 {0*vdd})
rd15 d15_source d15 200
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
xdut aclk rd wr dis hdr_on sleep row0 row1 row2 row3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 puf_macro
* SOLVER
* The default charge tolerance (1e-14 C) lies above every charge of a cell, so the cells set no step
* until they resolve, and a Newton failure there never recovers (doc/failures.md).
.option chgtol=1e-18 trtol=3 klu

.control
set num_threads=1
set numdgt=10

* SAVES
save v(vdd) i(vsupply) aclk dis hdr_on xdut.vdda xdut.wl0 xdut.wl1
let r = 0
while r < 16
  set rr = "$&r"
  let c = 0
  while c < 16
    set cc = "$&c"
    save xdut.xcore.xr{$rr}c{$cc}_q xdut.xcore.xr{$rr}c{$cc}_qb
    let c = c + 1
  end
  let r = r + 1
end

* RAMPS
* The plots of the ramps at -40, -5, 25, 60 and 110 C are named in ramp0 to ramp4. A stopped ramp keeps
* its vectors up to the last point, so a run with one prints no figure.
let k = 0
foreach temperature -40 -5 25 60 110
  set kk = "$&k"
  option temp=$temperature
  tran 5n 1.3400e-06
  let t_last = time[length(time)-1]
  if t_last < 1.339e-6
    echo "ramp at $temperature C stopped at $&t_last s"
    quit 1
  end
  set ramp{$kk} = "$curplot"
  let k = k + 1
end
setplot const
let differ_cold = 0
let differ_hot = 0
let differ_any = 0
let split_sum = 0
let r = 0
while r < 16
  set rr = "$&r"
  let c = 0
  while c < 16
    set cc = "$&c"
    setplot $ramp2
    meas tran state_q find v(xdut.xcore.xr{$rr}c{$cc}_q) at=1.3200e-06
    meas tran state_qb find v(xdut.xcore.xr{$rr}c{$cc}_qb) at=1.3200e-06
    setplot const
    let reference = {$ramp2}.state_q gt {$ramp2}.state_qb
    let split_sum = split_sum + abs({$ramp2}.state_q - {$ramp2}.state_qb)
    let moved = 0
    setplot $ramp0
    meas tran state_q find v(xdut.xcore.xr{$rr}c{$cc}_q) at=1.3200e-06
    meas tran state_qb find v(xdut.xcore.xr{$rr}c{$cc}_qb) at=1.3200e-06
    setplot const
    let flipped = ({$ramp0}.state_q gt {$ramp0}.state_qb) ne reference
    let differ_cold = differ_cold + flipped
    let moved = moved + flipped
    setplot $ramp1
    meas tran state_q find v(xdut.xcore.xr{$rr}c{$cc}_q) at=1.3200e-06
    meas tran state_qb find v(xdut.xcore.xr{$rr}c{$cc}_qb) at=1.3200e-06
    setplot const
    let flipped = ({$ramp1}.state_q gt {$ramp1}.state_qb) ne reference
    let moved = moved + flipped
    setplot $ramp3
    meas tran state_q find v(xdut.xcore.xr{$rr}c{$cc}_q) at=1.3200e-06
    meas tran state_qb find v(xdut.xcore.xr{$rr}c{$cc}_qb) at=1.3200e-06
    setplot const
    let flipped = ({$ramp3}.state_q gt {$ramp3}.state_qb) ne reference
    let moved = moved + flipped
    setplot $ramp4
    meas tran state_q find v(xdut.xcore.xr{$rr}c{$cc}_q) at=1.3200e-06
    meas tran state_qb find v(xdut.xcore.xr{$rr}c{$cc}_qb) at=1.3200e-06
    setplot const
    let flipped = ({$ramp4}.state_q gt {$ramp4}.state_qb) ne reference
    let differ_hot = differ_hot + flipped
    let moved = moved + flipped
    let differ_any = differ_any + (moved gt 0)
    let c = c + 1
  end
  let r = r + 1
end
let cold_pct = differ_cold / 2.56
let hot_pct = differ_hot / 2.56
let any_pct = differ_any / 2.56
let split_mv = split_sum / 256 * 1000

* FIGURES
echo "cold_pct = $&cold_pct"
echo "hot_pct = $&hot_pct"
echo "any_pct = $&any_pct"
echo "split_mv = $&split_mv"
.endc
.end
