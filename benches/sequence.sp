Humvert sequence on transistors with the controller
.include ../circuits/puf_macro.sp
.include ../circuits/puf_core.sp
.param t_reset=40e-9 t_up1=1.5e-6 t_down1=10.1e-6 t_up2=11.6e-6
.param t_reset_low=1e-3 t_reset_high=2e-3 tm_level=0 t_stop=13.75e-6
.include macro_harness.inc
.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 for the whole circuit once a bridge is present, which took
* more than 12 minutes for a use at tt; xtrtol keeps the value that the other benches run with.
set xtrtol=7
set numdgt=10
save v(vdd) i(vsupply) pwrup rst_n dis aclk hdr_on scan_out scan_valid done fail xdut.vdda xdut.wl0 xdut.xcore.xr0c0.q xdut.xcore.xr0c0.qb xdut.xcore.xr0c1.q
save xdut.xcore.xr0c1.qb xdut.xcore.xr0c2.q xdut.xcore.xr0c2.qb xdut.xcore.xr0c3.q xdut.xcore.xr0c3.qb xdut.xcore.xr0c4.q xdut.xcore.xr0c4.qb xdut.xcore.xr0c5.q xdut.xcore.xr0c5.qb xdut.xcore.xr0c6.q xdut.xcore.xr0c6.qb xdut.xcore.xr0c7.q xdut.xcore.xr0c7.qb xdut.xcore.xr0c8.q xdut.xcore.xr0c8.qb xdut.xcore.xr0c9.q
save xdut.xcore.xr0c9.qb xdut.xcore.xr0c10.q xdut.xcore.xr0c10.qb xdut.xcore.xr0c11.q xdut.xcore.xr0c11.qb xdut.xcore.xr0c12.q xdut.xcore.xr0c12.qb xdut.xcore.xr0c13.q xdut.xcore.xr0c13.qb xdut.xcore.xr0c14.q xdut.xcore.xr0c14.qb xdut.xcore.xr0c15.q xdut.xcore.xr0c15.qb xdut.xcore.xr1c0.q xdut.xcore.xr1c0.qb xdut.xcore.xr1c1.q
save xdut.xcore.xr1c1.qb xdut.xcore.xr1c2.q xdut.xcore.xr1c2.qb xdut.xcore.xr1c3.q xdut.xcore.xr1c3.qb xdut.xcore.xr1c4.q xdut.xcore.xr1c4.qb xdut.xcore.xr1c5.q xdut.xcore.xr1c5.qb xdut.xcore.xr1c6.q xdut.xcore.xr1c6.qb xdut.xcore.xr1c7.q xdut.xcore.xr1c7.qb xdut.xcore.xr1c8.q xdut.xcore.xr1c8.qb xdut.xcore.xr1c9.q
save xdut.xcore.xr1c9.qb xdut.xcore.xr1c10.q xdut.xcore.xr1c10.qb xdut.xcore.xr1c11.q xdut.xcore.xr1c11.qb xdut.xcore.xr1c12.q xdut.xcore.xr1c12.qb xdut.xcore.xr1c13.q xdut.xcore.xr1c13.qb xdut.xcore.xr1c14.q xdut.xcore.xr1c14.qb xdut.xcore.xr1c15.q xdut.xcore.xr1c15.qb xdut.xcore.xr2c0.q xdut.xcore.xr2c0.qb xdut.xcore.xr2c1.q
save xdut.xcore.xr2c1.qb xdut.xcore.xr2c2.q xdut.xcore.xr2c2.qb xdut.xcore.xr2c3.q xdut.xcore.xr2c3.qb xdut.xcore.xr2c4.q xdut.xcore.xr2c4.qb xdut.xcore.xr2c5.q xdut.xcore.xr2c5.qb xdut.xcore.xr2c6.q xdut.xcore.xr2c6.qb xdut.xcore.xr2c7.q xdut.xcore.xr2c7.qb xdut.xcore.xr2c8.q xdut.xcore.xr2c8.qb xdut.xcore.xr2c9.q
save xdut.xcore.xr2c9.qb xdut.xcore.xr2c10.q xdut.xcore.xr2c10.qb xdut.xcore.xr2c11.q xdut.xcore.xr2c11.qb xdut.xcore.xr2c12.q xdut.xcore.xr2c12.qb xdut.xcore.xr2c13.q xdut.xcore.xr2c13.qb xdut.xcore.xr2c14.q xdut.xcore.xr2c14.qb xdut.xcore.xr2c15.q xdut.xcore.xr2c15.qb xdut.xcore.xr3c0.q xdut.xcore.xr3c0.qb xdut.xcore.xr3c1.q
save xdut.xcore.xr3c1.qb xdut.xcore.xr3c2.q xdut.xcore.xr3c2.qb xdut.xcore.xr3c3.q xdut.xcore.xr3c3.qb xdut.xcore.xr3c4.q xdut.xcore.xr3c4.qb xdut.xcore.xr3c5.q xdut.xcore.xr3c5.qb xdut.xcore.xr3c6.q xdut.xcore.xr3c6.qb xdut.xcore.xr3c7.q xdut.xcore.xr3c7.qb xdut.xcore.xr3c8.q xdut.xcore.xr3c8.qb xdut.xcore.xr3c9.q
save xdut.xcore.xr3c9.qb xdut.xcore.xr3c10.q xdut.xcore.xr3c10.qb xdut.xcore.xr3c11.q xdut.xcore.xr3c11.qb xdut.xcore.xr3c12.q xdut.xcore.xr3c12.qb xdut.xcore.xr3c13.q xdut.xcore.xr3c13.qb xdut.xcore.xr3c14.q xdut.xcore.xr3c14.qb xdut.xcore.xr3c15.q xdut.xcore.xr3c15.qb xdut.xcore.xr4c0.q xdut.xcore.xr4c0.qb xdut.xcore.xr4c1.q
save xdut.xcore.xr4c1.qb xdut.xcore.xr4c2.q xdut.xcore.xr4c2.qb xdut.xcore.xr4c3.q xdut.xcore.xr4c3.qb xdut.xcore.xr4c4.q xdut.xcore.xr4c4.qb xdut.xcore.xr4c5.q xdut.xcore.xr4c5.qb xdut.xcore.xr4c6.q xdut.xcore.xr4c6.qb xdut.xcore.xr4c7.q xdut.xcore.xr4c7.qb xdut.xcore.xr4c8.q xdut.xcore.xr4c8.qb xdut.xcore.xr4c9.q
save xdut.xcore.xr4c9.qb xdut.xcore.xr4c10.q xdut.xcore.xr4c10.qb xdut.xcore.xr4c11.q xdut.xcore.xr4c11.qb xdut.xcore.xr4c12.q xdut.xcore.xr4c12.qb xdut.xcore.xr4c13.q xdut.xcore.xr4c13.qb xdut.xcore.xr4c14.q xdut.xcore.xr4c14.qb xdut.xcore.xr4c15.q xdut.xcore.xr4c15.qb xdut.xcore.xr5c0.q xdut.xcore.xr5c0.qb xdut.xcore.xr5c1.q
save xdut.xcore.xr5c1.qb xdut.xcore.xr5c2.q xdut.xcore.xr5c2.qb xdut.xcore.xr5c3.q xdut.xcore.xr5c3.qb xdut.xcore.xr5c4.q xdut.xcore.xr5c4.qb xdut.xcore.xr5c5.q xdut.xcore.xr5c5.qb xdut.xcore.xr5c6.q xdut.xcore.xr5c6.qb xdut.xcore.xr5c7.q xdut.xcore.xr5c7.qb xdut.xcore.xr5c8.q xdut.xcore.xr5c8.qb xdut.xcore.xr5c9.q
save xdut.xcore.xr5c9.qb xdut.xcore.xr5c10.q xdut.xcore.xr5c10.qb xdut.xcore.xr5c11.q xdut.xcore.xr5c11.qb xdut.xcore.xr5c12.q xdut.xcore.xr5c12.qb xdut.xcore.xr5c13.q xdut.xcore.xr5c13.qb xdut.xcore.xr5c14.q xdut.xcore.xr5c14.qb xdut.xcore.xr5c15.q xdut.xcore.xr5c15.qb xdut.xcore.xr6c0.q xdut.xcore.xr6c0.qb xdut.xcore.xr6c1.q
save xdut.xcore.xr6c1.qb xdut.xcore.xr6c2.q xdut.xcore.xr6c2.qb xdut.xcore.xr6c3.q xdut.xcore.xr6c3.qb xdut.xcore.xr6c4.q xdut.xcore.xr6c4.qb xdut.xcore.xr6c5.q xdut.xcore.xr6c5.qb xdut.xcore.xr6c6.q xdut.xcore.xr6c6.qb xdut.xcore.xr6c7.q xdut.xcore.xr6c7.qb xdut.xcore.xr6c8.q xdut.xcore.xr6c8.qb xdut.xcore.xr6c9.q
save xdut.xcore.xr6c9.qb xdut.xcore.xr6c10.q xdut.xcore.xr6c10.qb xdut.xcore.xr6c11.q xdut.xcore.xr6c11.qb xdut.xcore.xr6c12.q xdut.xcore.xr6c12.qb xdut.xcore.xr6c13.q xdut.xcore.xr6c13.qb xdut.xcore.xr6c14.q xdut.xcore.xr6c14.qb xdut.xcore.xr6c15.q xdut.xcore.xr6c15.qb xdut.xcore.xr7c0.q xdut.xcore.xr7c0.qb xdut.xcore.xr7c1.q
save xdut.xcore.xr7c1.qb xdut.xcore.xr7c2.q xdut.xcore.xr7c2.qb xdut.xcore.xr7c3.q xdut.xcore.xr7c3.qb xdut.xcore.xr7c4.q xdut.xcore.xr7c4.qb xdut.xcore.xr7c5.q xdut.xcore.xr7c5.qb xdut.xcore.xr7c6.q xdut.xcore.xr7c6.qb xdut.xcore.xr7c7.q xdut.xcore.xr7c7.qb xdut.xcore.xr7c8.q xdut.xcore.xr7c8.qb xdut.xcore.xr7c9.q
save xdut.xcore.xr7c9.qb xdut.xcore.xr7c10.q xdut.xcore.xr7c10.qb xdut.xcore.xr7c11.q xdut.xcore.xr7c11.qb xdut.xcore.xr7c12.q xdut.xcore.xr7c12.qb xdut.xcore.xr7c13.q xdut.xcore.xr7c13.qb xdut.xcore.xr7c14.q xdut.xcore.xr7c14.qb xdut.xcore.xr7c15.q xdut.xcore.xr7c15.qb xdut.xcore.xr8c0.q xdut.xcore.xr8c0.qb xdut.xcore.xr8c1.q
save xdut.xcore.xr8c1.qb xdut.xcore.xr8c2.q xdut.xcore.xr8c2.qb xdut.xcore.xr8c3.q xdut.xcore.xr8c3.qb xdut.xcore.xr8c4.q xdut.xcore.xr8c4.qb xdut.xcore.xr8c5.q xdut.xcore.xr8c5.qb xdut.xcore.xr8c6.q xdut.xcore.xr8c6.qb xdut.xcore.xr8c7.q xdut.xcore.xr8c7.qb xdut.xcore.xr8c8.q xdut.xcore.xr8c8.qb xdut.xcore.xr8c9.q
save xdut.xcore.xr8c9.qb xdut.xcore.xr8c10.q xdut.xcore.xr8c10.qb xdut.xcore.xr8c11.q xdut.xcore.xr8c11.qb xdut.xcore.xr8c12.q xdut.xcore.xr8c12.qb xdut.xcore.xr8c13.q xdut.xcore.xr8c13.qb xdut.xcore.xr8c14.q xdut.xcore.xr8c14.qb xdut.xcore.xr8c15.q xdut.xcore.xr8c15.qb xdut.xcore.xr9c0.q xdut.xcore.xr9c0.qb xdut.xcore.xr9c1.q
save xdut.xcore.xr9c1.qb xdut.xcore.xr9c2.q xdut.xcore.xr9c2.qb xdut.xcore.xr9c3.q xdut.xcore.xr9c3.qb xdut.xcore.xr9c4.q xdut.xcore.xr9c4.qb xdut.xcore.xr9c5.q xdut.xcore.xr9c5.qb xdut.xcore.xr9c6.q xdut.xcore.xr9c6.qb xdut.xcore.xr9c7.q xdut.xcore.xr9c7.qb xdut.xcore.xr9c8.q xdut.xcore.xr9c8.qb xdut.xcore.xr9c9.q
save xdut.xcore.xr9c9.qb xdut.xcore.xr9c10.q xdut.xcore.xr9c10.qb xdut.xcore.xr9c11.q xdut.xcore.xr9c11.qb xdut.xcore.xr9c12.q xdut.xcore.xr9c12.qb xdut.xcore.xr9c13.q xdut.xcore.xr9c13.qb xdut.xcore.xr9c14.q xdut.xcore.xr9c14.qb xdut.xcore.xr9c15.q xdut.xcore.xr9c15.qb xdut.xcore.xr10c0.q xdut.xcore.xr10c0.qb xdut.xcore.xr10c1.q
save xdut.xcore.xr10c1.qb xdut.xcore.xr10c2.q xdut.xcore.xr10c2.qb xdut.xcore.xr10c3.q xdut.xcore.xr10c3.qb xdut.xcore.xr10c4.q xdut.xcore.xr10c4.qb xdut.xcore.xr10c5.q xdut.xcore.xr10c5.qb xdut.xcore.xr10c6.q xdut.xcore.xr10c6.qb xdut.xcore.xr10c7.q xdut.xcore.xr10c7.qb xdut.xcore.xr10c8.q xdut.xcore.xr10c8.qb xdut.xcore.xr10c9.q
save xdut.xcore.xr10c9.qb xdut.xcore.xr10c10.q xdut.xcore.xr10c10.qb xdut.xcore.xr10c11.q xdut.xcore.xr10c11.qb xdut.xcore.xr10c12.q xdut.xcore.xr10c12.qb xdut.xcore.xr10c13.q xdut.xcore.xr10c13.qb xdut.xcore.xr10c14.q xdut.xcore.xr10c14.qb xdut.xcore.xr10c15.q xdut.xcore.xr10c15.qb xdut.xcore.xr11c0.q xdut.xcore.xr11c0.qb xdut.xcore.xr11c1.q
save xdut.xcore.xr11c1.qb xdut.xcore.xr11c2.q xdut.xcore.xr11c2.qb xdut.xcore.xr11c3.q xdut.xcore.xr11c3.qb xdut.xcore.xr11c4.q xdut.xcore.xr11c4.qb xdut.xcore.xr11c5.q xdut.xcore.xr11c5.qb xdut.xcore.xr11c6.q xdut.xcore.xr11c6.qb xdut.xcore.xr11c7.q xdut.xcore.xr11c7.qb xdut.xcore.xr11c8.q xdut.xcore.xr11c8.qb xdut.xcore.xr11c9.q
save xdut.xcore.xr11c9.qb xdut.xcore.xr11c10.q xdut.xcore.xr11c10.qb xdut.xcore.xr11c11.q xdut.xcore.xr11c11.qb xdut.xcore.xr11c12.q xdut.xcore.xr11c12.qb xdut.xcore.xr11c13.q xdut.xcore.xr11c13.qb xdut.xcore.xr11c14.q xdut.xcore.xr11c14.qb xdut.xcore.xr11c15.q xdut.xcore.xr11c15.qb xdut.xcore.xr12c0.q xdut.xcore.xr12c0.qb xdut.xcore.xr12c1.q
save xdut.xcore.xr12c1.qb xdut.xcore.xr12c2.q xdut.xcore.xr12c2.qb xdut.xcore.xr12c3.q xdut.xcore.xr12c3.qb xdut.xcore.xr12c4.q xdut.xcore.xr12c4.qb xdut.xcore.xr12c5.q xdut.xcore.xr12c5.qb xdut.xcore.xr12c6.q xdut.xcore.xr12c6.qb xdut.xcore.xr12c7.q xdut.xcore.xr12c7.qb xdut.xcore.xr12c8.q xdut.xcore.xr12c8.qb xdut.xcore.xr12c9.q
save xdut.xcore.xr12c9.qb xdut.xcore.xr12c10.q xdut.xcore.xr12c10.qb xdut.xcore.xr12c11.q xdut.xcore.xr12c11.qb xdut.xcore.xr12c12.q xdut.xcore.xr12c12.qb xdut.xcore.xr12c13.q xdut.xcore.xr12c13.qb xdut.xcore.xr12c14.q xdut.xcore.xr12c14.qb xdut.xcore.xr12c15.q xdut.xcore.xr12c15.qb xdut.xcore.xr13c0.q xdut.xcore.xr13c0.qb xdut.xcore.xr13c1.q
save xdut.xcore.xr13c1.qb xdut.xcore.xr13c2.q xdut.xcore.xr13c2.qb xdut.xcore.xr13c3.q xdut.xcore.xr13c3.qb xdut.xcore.xr13c4.q xdut.xcore.xr13c4.qb xdut.xcore.xr13c5.q xdut.xcore.xr13c5.qb xdut.xcore.xr13c6.q xdut.xcore.xr13c6.qb xdut.xcore.xr13c7.q xdut.xcore.xr13c7.qb xdut.xcore.xr13c8.q xdut.xcore.xr13c8.qb xdut.xcore.xr13c9.q
save xdut.xcore.xr13c9.qb xdut.xcore.xr13c10.q xdut.xcore.xr13c10.qb xdut.xcore.xr13c11.q xdut.xcore.xr13c11.qb xdut.xcore.xr13c12.q xdut.xcore.xr13c12.qb xdut.xcore.xr13c13.q xdut.xcore.xr13c13.qb xdut.xcore.xr13c14.q xdut.xcore.xr13c14.qb xdut.xcore.xr13c15.q xdut.xcore.xr13c15.qb xdut.xcore.xr14c0.q xdut.xcore.xr14c0.qb xdut.xcore.xr14c1.q
save xdut.xcore.xr14c1.qb xdut.xcore.xr14c2.q xdut.xcore.xr14c2.qb xdut.xcore.xr14c3.q xdut.xcore.xr14c3.qb xdut.xcore.xr14c4.q xdut.xcore.xr14c4.qb xdut.xcore.xr14c5.q xdut.xcore.xr14c5.qb xdut.xcore.xr14c6.q xdut.xcore.xr14c6.qb xdut.xcore.xr14c7.q xdut.xcore.xr14c7.qb xdut.xcore.xr14c8.q xdut.xcore.xr14c8.qb xdut.xcore.xr14c9.q
save xdut.xcore.xr14c9.qb xdut.xcore.xr14c10.q xdut.xcore.xr14c10.qb xdut.xcore.xr14c11.q xdut.xcore.xr14c11.qb xdut.xcore.xr14c12.q xdut.xcore.xr14c12.qb xdut.xcore.xr14c13.q xdut.xcore.xr14c13.qb xdut.xcore.xr14c14.q xdut.xcore.xr14c14.qb xdut.xcore.xr14c15.q xdut.xcore.xr14c15.qb xdut.xcore.xr15c0.q xdut.xcore.xr15c0.qb xdut.xcore.xr15c1.q
save xdut.xcore.xr15c1.qb xdut.xcore.xr15c2.q xdut.xcore.xr15c2.qb xdut.xcore.xr15c3.q xdut.xcore.xr15c3.qb xdut.xcore.xr15c4.q xdut.xcore.xr15c4.qb xdut.xcore.xr15c5.q xdut.xcore.xr15c5.qb xdut.xcore.xr15c6.q xdut.xcore.xr15c6.qb xdut.xcore.xr15c7.q xdut.xcore.xr15c7.qb xdut.xcore.xr15c8.q xdut.xcore.xr15c8.qb xdut.xcore.xr15c9.q
save xdut.xcore.xr15c9.qb xdut.xcore.xr15c10.q xdut.xcore.xr15c10.qb xdut.xcore.xr15c11.q xdut.xcore.xr15c11.qb xdut.xcore.xr15c12.q xdut.xcore.xr15c12.qb xdut.xcore.xr15c13.q xdut.xcore.xr15c13.qb xdut.xcore.xr15c14.q xdut.xcore.xr15c14.qb xdut.xcore.xr15c15.q xdut.xcore.xr15c15.qb
tran 5n 13.75e-6

* LEVELS
meas tran vdd_level find v(vdd) at=5n
let half = vdd_level / 2
let t_up1_value = 1.5e-6
let t_down1_value = 10.1e-6

* POWER-UP 1
meas tran t_access1 when v(aclk)=$&half fall=1 td=1.5e-6
let t_probe1 = t_access1 - 1n
meas tran t_wordline1 when v(xdut.wl0)=$&half rise=1 td=1.5e-6
meas tran vdda_first_wl1 find v(xdut.vdda) at=$&t_wordline1
let ones1 = 0
let split_sum1 = 0
let r = 0
while r < 16
  set rr = "$&r"
  let c = 0
  while c < 16
    set cc = "$&c"
    meas tran p1_q find v(xdut.xcore.xr{$rr}c{$cc}.q) at=$&t_probe1
    meas tran p1_qb find v(xdut.xcore.xr{$rr}c{$cc}.qb) at=$&t_probe1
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
    meas tran p1_q find v(xdut.xcore.xr{$rr}c{$cc}.q) at=$&t_probe1
    meas tran p1_qb find v(xdut.xcore.xr{$rr}c{$cc}.qb) at=$&t_probe1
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
    meas tran p1_q find v(xdut.xcore.xr{$rr}c{$cc}.q) at=$&t_probe1
    meas tran p1_qb find v(xdut.xcore.xr{$rr}c{$cc}.qb) at=$&t_probe1
    let p1 = p1_q gt p1_qb
    let p1_mv = abs(p1_q - p1_qb) * 1000
    meas tran w_q find v(xdut.xcore.xr{$rr}c{$cc}.q) at=$&t_written
    meas tran w_qb find v(xdut.xcore.xr{$rr}c{$cc}.qb) at=$&t_written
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
    meas tran node_start find v(xdut.xcore.xr{$rr}c{$cc}.q) at=$&t_discharge
    meas tran node_end find v(xdut.xcore.xr{$rr}c{$cc}.q) at=$&t_check
    let discharge_max = max(discharge_max, abs(node_end))
    if node_end ge 0.05
      let stuck_nodes = stuck_nodes + 1
      let t_last = max(t_last, t_check)
    else
      if node_start gt 0.05
        meas tran t_cross when v(xdut.xcore.xr{$rr}c{$cc}.q)=0.05 fall=1 td=$&t_discharge
        let t_last = max(t_last, t_cross)
      end
    end
    meas tran node_start find v(xdut.xcore.xr{$rr}c{$cc}.qb) at=$&t_discharge
    meas tran node_end find v(xdut.xcore.xr{$rr}c{$cc}.qb) at=$&t_check
    let discharge_max = max(discharge_max, abs(node_end))
    if node_end ge 0.05
      let stuck_nodes = stuck_nodes + 1
      let t_last = max(t_last, t_check)
    else
      if node_start gt 0.05
        meas tran t_cross when v(xdut.xcore.xr{$rr}c{$cc}.qb)=0.05 fall=1 td=$&t_discharge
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
    meas tran p1_q find v(xdut.xcore.xr{$rr}c{$cc}.q) at=$&t_probe1
    meas tran p1_qb find v(xdut.xcore.xr{$rr}c{$cc}.qb) at=$&t_probe1
    let p1 = p1_q gt p1_qb
    let p1_mv = abs(p1_q - p1_qb) * 1000
    meas tran p2_q find v(xdut.xcore.xr{$rr}c{$cc}.q) at=$&t_probe2
    meas tran p2_qb find v(xdut.xcore.xr{$rr}c{$cc}.qb) at=$&t_probe2
    let p2 = p2_q gt p2_qb
    let p2_mv = abs(p2_q - p2_qb) * 1000
    let powerup_diff_bits = powerup_diff_bits + (p1 ne p2)
    let c = c + 1
  end
  let r = r + 1
end

* ENERGY
meas tran supply_charge integ i(vsupply) from=1.5e-6 to=$&t_probe2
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
