Humvert response on transistors with the controller
.include ../circuits/puf_macro.sp
.include ../circuits/puf_core.sp

* TIMELINE
* Reset is released at 40 ns and PWRUP rises at 1.0 us, inside the 64 cycles of discharge, so the
* ramp starts on the first idle edge after it.
* The use ends near 9.7 us. Edges this deck does not use lie past its end, each at its own time.
.param t_reset=40e-9 t_up1=1.0e-6 t_down1=1e-3 t_up2=2e-3
.param t_reset_low=3e-3 t_reset_high=4e-3 tm_level=0
.include macro_harness.inc

* SOLVER
* The default charge tolerance (1e-14 C) lies above every charge of a cell, so the cells' own
* truncation error sets no step and the rail ramp reaches their resolution in 5 ns steps. A Newton
* failure there never recovers (doc/failures.md). At 1e-18 C and trtol 3 the step follows the cells.
.option chgtol=1e-18 trtol=3 klu

.control
set num_threads=1
* With a bridge in the circuit ngspice replaces trtol by xtrtol.
set xtrtol=3
set numdgt=10

* SAVES
save v(vdd) i(vsupply) pwrup rst_n dis aclk hdr_on scan_out scan_valid done fail xdut.vdda xdut.wl0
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

tran 5n 10.25e-6

* RUN END
* A stopped run keeps its vectors up to the last point and a failed measure its old value, so a
* run that did not reach its end prints no figure.
let t_last = time[length(time)-1]
if t_last < 10.24e-6
  echo "run stopped at $&t_last s"
  quit 1
end

* LEVELS
meas tran vdd_level find v(vdd) at=5n
let half = vdd_level / 2
let t_up1_value = 1.0e-6

* POWER-UP STATE
* Probed 1 ns before the first access falls.
meas tran t_access1 when v(aclk)=$&half fall=1 td=$&t_up1_value
let t_probe1 = t_access1 - 1n
meas tran t_wordline1 when v(xdut.wl0)=$&half rise=1 td=$&t_up1_value
meas tran vdda_first_wl1 find v(xdut.vdda) at=$&t_wordline1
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
    let ones1 = ones1 + p1
    let split_sum1 = split_sum1 + abs(p1_q - p1_qb) * 1000
    let c = c + 1
  end
  let r = r + 1
end
let hw1 = ones1 / 256
let split_mv1 = split_sum1 / 256

* SERIAL RESPONSE
* Bit c of row r is sampled mid-cycle after the r-th rise of SCAN_VALID.
meas tran t_done when v(done)=$&half rise=1 td=$&t_up1_value
let stream_errors = 0
let r = 0
while r < 16
  set rr = "$&r"
  let rise_count = r + 1
  meas tran t_row when v(scan_valid)=$&half rise=$&rise_count td=$&t_up1_value
  let c = 0
  while c < 16
    set cc = "$&c"
    let t_bit = t_row + (c + 0.5) * 20e-9
    meas tran bit find v(scan_out) at=$&t_bit
    meas tran p1_q find v(xdut.xcore.xr{$rr}c{$cc}_q) at=$&t_probe1
    meas tran p1_qb find v(xdut.xcore.xr{$rr}c{$cc}_qb) at=$&t_probe1
    let p1 = p1_q gt p1_qb
    let stream_errors = stream_errors + ((bit gt half) ne p1)
    let c = c + 1
  end
  let r = r + 1
end
meas tran fail_level find v(fail) at=$&t_done
let fail_flag = fail_level gt half

* FIGURES
echo "stream_errors = $&stream_errors"
echo "fail_flag = $&fail_flag"
echo "hw1 = $&hw1"
echo "split_mv1 = $&split_mv1"
echo "vdda_first_wl1 = $&vdda_first_wl1"
.endc
.end
