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
save v(vdd) i(vsupply) hdr_on vdda vssa vddp wl0 xcore.bl0 xcore.blb0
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

tran 5n 1.94u

* RUN END
* A stopped run keeps its vectors up to the last point and a failed measure its old value, so a
* run that did not reach its end prints no figure.
let t_last = time[length(time)-1]
if t_last < 1.939e-6
  echo "run stopped at $&t_last s"
  quit 1
end

* RAMP WAVEFORM
* The rail and the first four cells of row 0, for the datasheet's plot.
wrdata ramp.txt v(hdr_on) v(vdda) v(xcore.xr0c0_q) v(xcore.xr0c0_qb) v(xcore.xr0c1_q) v(xcore.xr0c1_qb) v(xcore.xr0c2_q) v(xcore.xr0c2_qb) v(xcore.xr0c3_q) v(xcore.xr0c3_qb)

* RAMP
meas tran vdd_level find v(vdd) at=5n
let half = vdd_level / 2
let level10 = vdd_level / 10
let level90 = vdd_level * 0.9
let level98 = vdd_level * 0.98
meas tran t_header when v(hdr_on)=$&half rise=1
meas tran t_rail10 when v(vdda)=$&level10 rise=1
meas tran t_rail90 when v(vdda)=$&level90 rise=1
meas tran t_rail98 when v(vdda)=$&level98 rise=1
let ramp_ns = (t_rail90 - t_rail10) * 1e9
let ramp98_ns = (t_rail98 - t_header) * 1e9
meas tran supply_lowest min i(vsupply) from=$&t_header to=1u
let inrush_ma = -supply_lowest * 1000
meas tran vdda_lowest min v(vdda) from=$&t_header to=1u
let vdda_dip_mv = -vdda_lowest * 1000

* START
* Every storage node should sit within 20 mV of VSS when HDR_ON rises, with no split between q and qb.
let node_max = 0
let start_split_sum = 0
let r = 0
while r < 16
  set rr = "$&r"
  let c = 0
  while c < 16
    set cc = "$&c"
    meas tran s_q find v(xcore.xr{$rr}c{$cc}_q) at=$&t_header
    meas tran s_qb find v(xcore.xr{$rr}c{$cc}_qb) at=$&t_header
    if abs(s_q) > node_max
      let node_max = abs(s_q)
    end
    if abs(s_qb) > node_max
      let node_max = abs(s_qb)
    end
    let start_split_sum = start_split_sum + abs(s_q - s_qb)
    let c = c + 1
  end
  let r = r + 1
end
let start_node_max_mv = node_max * 1000
let start_split_uv = start_split_sum / 256 * 1e6
meas tran bl_start find v(xcore.bl0) at=$&t_header

* FIRST ACCESS
* The controller's first word line rises 1.92 us after HDR_ON; the states are probed 1 ns before it,
* and VDDA is read where it would rise.
let t_first_wl = t_header + 1.92e-6
let t_probe1 = t_first_wl - 1n
meas tran vdda_first_wl find v(vdda) at=$&t_first_wl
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
echo "ramp98_ns = $&ramp98_ns"
echo "inrush_ma = $&inrush_ma"
echo "start_node_max_mv = $&start_node_max_mv"
echo "start_split_uv = $&start_split_uv"
echo "bl_start = $&bl_start"
.endc
.end
