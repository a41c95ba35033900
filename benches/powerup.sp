Humvert power-up of the header and core
.include ../circuits/puf_core.sp

.include core_ramp.inc

* SOLVER
* The default charge tolerance (1e-14 C) lies above every charge of a cell, so the cells set no step
* until they resolve, and a Newton failure there never recovers (doc/failures.md). On the extracted
* core both ss_cold ramps stopped at trtol 3, with or without rshunt, as the core's own power-up bench did.
.option chgtol=1e-18 trtol=1 klu

.control
set num_threads=1
set numdgt=10

* SAVES
save v(vdd) i(vsupply) hdr_on vdda vssa vddp wl0
let r = 0
while r < 16
  set rr = "$&r"
  let c = 0
  while c < 16
    set cc = "$&c"
    save xcore.xr{$rr}c{$cc}_q xcore.xr{$rr}c{$cc}_qb
    let c = c + 1
  end
  let r = r + 1
end

tran 5n 1.9600e-06

* RUN END
* A stopped run keeps its vectors up to the last point and a failed measure its old value, so a
* run that did not reach its end prints no figure.
let t_last = time[length(time)-1]
if t_last < 1.959e-6
  echo "run stopped at $&t_last s"
  quit 1
end

* FIRST ACCESS
* The controller's first word line rises 1.92 us after HDR_ON; the states are probed 1 ns before it,
* and VDDA is read where it would rise.
meas tran vdd_level find v(vdd) at=5n
let half = vdd_level / 2
meas tran t_header when v(hdr_on)=$&half rise=1
let t_first_wl = t_header + 1.92e-6
let t_probe1 = t_first_wl - 1n
meas tran vdda_first_wl find v(vdda) at=$&t_first_wl
meas tran vdda_lowest min v(vdda) from=$&t_header to=1u
let vdda_dip_mv = -vdda_lowest * 1000

* RAMP
let rail10 = 0.1 * vdd_level
let rail90 = 0.9 * vdd_level
meas tran t_rail10 when v(vdda)=$&rail10 rise=1
meas tran t_rail90 when v(vdda)=$&rail90 rise=1
meas tran supply_lowest min i(vsupply) from=$&t_header to=1u
let ramp_ns = (t_rail90 - t_rail10) * 1e9
let inrush_ma = -supply_lowest * 1000

let ones1 = 0
let split_sum1 = 0
let r = 0
while r < 16
  set rr = "$&r"
  let c = 0
  while c < 16
    set cc = "$&c"
    meas tran p1_q find v(xcore.xr{$rr}c{$cc}_q) at=$&t_probe1
    meas tran p1_qb find v(xcore.xr{$rr}c{$cc}_qb) at=$&t_probe1
    let p1 = p1_q gt p1_qb
    let p1_mv = abs(p1_q - p1_qb) * 1000
    let ones1 = ones1 + p1
    let split_sum1 = split_sum1 + p1_mv
    let c = c + 1
  end
  let r = r + 1
end
let hw = ones1 / 256
let split_mv = split_sum1 / 256

* FIGURES
echo "hw = $&hw"
echo "split_mv = $&split_mv"
echo "vdda_first_wl = $&vdda_first_wl"
echo "vdda_dip_mv = $&vdda_dip_mv"
echo "ramp_ns = $&ramp_ns"
echo "inrush_ma = $&inrush_ma"
.endc
.end
