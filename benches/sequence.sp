Humvert sequence on transistors with the controller
.include ../circuits/puf_macro.sp
.include ../circuits/puf_core.sp
.param t_reset=40e-9 t_up1=1.0e-6 t_down1=10.1e-6 t_up2=11.3e-6
.param t_reset_low=1e-3 t_reset_high=2e-3 tm_level=0 t_stop=13.95e-6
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

tran 5n 13.95e-6

* RUN END
* A stopped run keeps its vectors up to the last point and a failed measure its old value, so a
* run that did not reach its end prints no figure.
let t_last = time[length(time)-1]
if t_last < 13.94e-6
  echo "run stopped at $&t_last s"
  quit 1
end

* LEVELS
meas tran vdd_level find v(vdd) at=5n
let half = vdd_level / 2
let t_up1_value = 1.0e-6
let t_down1_value = 10.1e-6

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

* SERIAL RESPONSE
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
    let p1_mv = abs(p1_q - p1_qb) * 1000
    let stream_errors = stream_errors + ((bit gt half) ne p1)
    let c = c + 1
  end
  let r = r + 1
end

* WRITE-BACK
meas tran t_shift when v(scan_valid)=$&half rise=1 td=$&t_up1_value
let t_written = t_shift - 15n
let wrong_cells = 0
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
    meas tran w_q find v(xdut.xcore.xr{$rr}c{$cc}_q) at=$&t_written
    meas tran w_qb find v(xdut.xcore.xr{$rr}c{$cc}_qb) at=$&t_written
    let w = w_q gt w_qb
    let w_mv = abs(w_q - w_qb) * 1000
    let wrong_cells = wrong_cells + (w eq p1)
    let c = c + 1
  end
  let r = r + 1
end
meas tran fail_level find v(fail) at=$&t_done
let readback_errors = wrong_cells + (fail_level gt half)

* DISCHARGE
meas tran t_discharge when v(dis)=$&half rise=1 td=$&t_down1_value
let t_check = t_discharge + 1u
let discharge_max = 0
let t_last = t_discharge
let stuck_nodes = 0
let r = 0
while r < 16
  set rr = "$&r"
  let c = 0
  while c < 16
    set cc = "$&c"
    meas tran node_start find v(xdut.xcore.xr{$rr}c{$cc}_q) at=$&t_discharge
    meas tran node_end find v(xdut.xcore.xr{$rr}c{$cc}_q) at=$&t_check
    let discharge_max = max(discharge_max, abs(node_end))
    if node_end ge 0.05
      let stuck_nodes = stuck_nodes + 1
      let t_last = max(t_last, t_check)
    else
      if node_start gt 0.05
        meas tran t_cross when v(xdut.xcore.xr{$rr}c{$cc}_q)=0.05 fall=1 td=$&t_discharge
        let t_last = max(t_last, t_cross)
      end
    end
    meas tran node_start find v(xdut.xcore.xr{$rr}c{$cc}_qb) at=$&t_discharge
    meas tran node_end find v(xdut.xcore.xr{$rr}c{$cc}_qb) at=$&t_check
    let discharge_max = max(discharge_max, abs(node_end))
    if node_end ge 0.05
      let stuck_nodes = stuck_nodes + 1
      let t_last = max(t_last, t_check)
    else
      if node_start gt 0.05
        meas tran t_cross when v(xdut.xcore.xr{$rr}c{$cc}_qb)=0.05 fall=1 td=$&t_discharge
        let t_last = max(t_last, t_cross)
      end
    end
    let c = c + 1
  end
  let r = r + 1
end
let discharge_max_mv = discharge_max * 1000
let discharge_last_ns = (t_last - t_discharge) * 1e9

* POWER-UP 2
meas tran t_access2 when v(aclk)=$&half fall=1 td=11.6e-6
let t_probe2 = t_access2 - 1n
meas tran t_wordline2 when v(xdut.wl0)=$&half rise=1 td=11.6e-6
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

* ENERGY
* The sequence starts with the first ramp: HDR_ON's first rise after PWRUP, which comes on the first
* idle edge after the reset's discharge. The reset's discharge is not part of the sequence.
meas tran t_header1 when v(hdr_on)=$&half rise=1 td=$&t_up1_value
meas tran supply_charge integ i(vsupply) from=$&t_header1 to=$&t_probe2
let energy_pj = -supply_charge * vdd_level * 1e12

* FIGURES
echo "stream_errors = $&stream_errors"
echo "readback_errors = $&readback_errors"
echo "discharge_max_mv = $&discharge_max_mv"
echo "discharge_last_ns = $&discharge_last_ns"
echo "stuck_nodes = $&stuck_nodes"
echo "powerup_diff_bits = $&powerup_diff_bits"
echo "energy_pj = $&energy_pj"
echo "hw1 = $&hw1"
echo "split_mv1 = $&split_mv1"
echo "vdda_first_wl1 = $&vdda_first_wl1"
echo "vdda_first_wl2 = $&vdda_first_wl2"
.endc
.end
