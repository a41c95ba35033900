Humvert power-up of the header and core
.include ../circuits/puf_macro.sp
.include ../circuits/puf_core.sp
* PINS
* The source feeds VDD directly. Behind 0.2 to 2 ohm, with or without decoupling, the first
* rail ramp of the whole macro stopped with 'timestep too small' on node vdd.
vsupply vdd 0 {vdd}
vaclk aclk_source 0 pwl(0 {1*vdd} 2.0500e-06 {1*vdd} 2.0501e-06 {0*vdd} 2.0600e-06 {0*vdd} 2.0601e-06 {1*vdd})
raclk aclk_source aclk 200
vrd rd_source 0 pwl(0 {0*vdd} 2.0400e-06 {0*vdd} 2.0401e-06 {1*vdd} 2.0600e-06 {1*vdd} 2.0601e-06 {0*vdd})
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
* until they resolve, and a Newton failure there never recovers (doc/failures.md). On the extracted
* core both ss_cold ramps stopped at trtol 3, as the core's own power-up bench did.
.option chgtol=1e-18 trtol=1 klu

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

tran 5n 2.0800e-06

* RUN END
* A stopped run keeps its vectors up to the last point and a failed measure its old value, so a
* run that did not reach its end prints no figure.
let t_last = time[length(time)-1]
if t_last < 2.079e-6
  echo "run stopped at $&t_last s"
  quit 1
end
meas tran vdd_level find v(vdd) at=5n
let half = vdd_level / 2
meas tran t_access1 when v(aclk)=$&half fall=1
let t_probe1 = t_access1 - 1n
meas tran t_wordline1 when v(xdut.wl0)=$&half rise=1
meas tran vdda_first_wl find v(xdut.vdda) at=$&t_wordline1
meas tran vdda_lowest min v(xdut.vdda) from=100n to=1u
let vdda_dip_mv = -vdda_lowest * 1000
let ones1 = 0
let split_sum1 = 0
let r = 0
while r < 16
  set rr = "$&r"
  let c = 0
  while c < 16
    set cc = "$&c"
    meas tran p1_q find v(xdut.xcore.xr{$rr}c{$cc}_q) at=$&t_probe1
    meas tran p1_qb find v(xdut.xcore.xr{$rr}c{$cc}_qb) at=$&t_probe1
    let p1 = p1_q gt p1_qb
    let p1_mv = abs(p1_q - p1_qb) * 1000
    let ones1 = ones1 + p1
    let split_sum1 = split_sum1 + p1_mv
    let c = c + 1
  end
  let r = r + 1
end
let hw1 = ones1 / 256
let split_mv1 = split_sum1 / 256
let hw = hw1
let split_mv = split_mv1

* FIGURES
echo "hw = $&hw"
echo "split_mv = $&split_mv"
echo "vdda_first_wl = $&vdda_first_wl"
echo "vdda_dip_mv = $&vdda_dip_mv"
.endc
.end
