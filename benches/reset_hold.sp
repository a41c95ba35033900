Humvert reset in the hold, then a power-up
.include ../circuits/puf_macro.sp
.include ../circuits/puf_core.sp
.param t_reset=40e-9 t_up1=1.0e-6 t_down1=1e-3 t_up2=2e-3
.param t_reset_low=10.1e-6 t_reset_high=10.3e-6 tm_level=0 t_stop=13.75e-6
.include macro_harness.inc
.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the whole circuit once a bridge is present, which took
* more than 12 minutes for a use at tt; xtrtol keeps the value that the other benches run with.
set xtrtol=7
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

tran 5n 13.75e-6

* RUN END
* A stopped run keeps its vectors up to the last point and a failed measure its old value, so a
* run that did not reach its end prints no figure.
let t_last = time[length(time)-1]
if t_last < 13.74e-6
  echo "run stopped at $&t_last s"
  quit 1
end

* LEVELS
meas tran vdd_level find v(vdd) at=5n
let half = vdd_level / 2
let t_up1_value = 1.0e-6

* POWER-UP 1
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
    let p1_mv = abs(p1_q - p1_qb) * 1000
    let ones1 = ones1 + p1
    let split_sum1 = split_sum1 + p1_mv
    let c = c + 1
  end
  let r = r + 1
end
let hw1 = ones1 / 256
let split_mv1 = split_sum1 / 256

* POWER-UP 2
meas tran t_access2 when v(aclk)=$&half fall=1 td=10.3e-6
let t_probe2 = t_access2 - 1n
meas tran t_wordline2 when v(xdut.wl0)=$&half rise=1 td=10.3e-6
meas tran vdda_first_wl2 find v(xdut.vdda) at=$&t_wordline2

* SECOND POWER-UP AGAINST THE FIRST
let powerup_diff_bits = 0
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
    meas tran p2_q find v(xdut.xcore.xr{$rr}c{$cc}_q) at=$&t_probe2
    meas tran p2_qb find v(xdut.xcore.xr{$rr}c{$cc}_qb) at=$&t_probe2
    let p2 = p2_q gt p2_qb
    let p2_mv = abs(p2_q - p2_qb) * 1000
    let powerup_diff_bits = powerup_diff_bits + (p1 ne p2)
    let c = c + 1
  end
  let r = r + 1
end

* FIGURES
echo "powerup_diff_bits = $&powerup_diff_bits"
echo "hw1 = $&hw1"
echo "split_mv1 = $&split_mv1"
echo "vdda_first_wl1 = $&vdda_first_wl1"
echo "vdda_first_wl2 = $&vdda_first_wl2"
.endc
.end
