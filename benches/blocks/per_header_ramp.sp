Header ramp, drop and discharge
.include ../../circuits/puf_header.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* HDR_ON DRIVER
von on_src 0 pwl 0 0 100n 0 100.1n {vdd} 1800n {vdd} 1800.1n 0
ron on_src on_res 200
xdrive hdr_on on_res vdd vss sg13g2_buf_2

xdut vdd vdda hdr_on vss puf_header

* ARRAY LOAD
* The array draws 1.53 pC from VDDA in a ramp at tt, 1.33 pC at ss_cold and 2.27 pC at ff_hot (the
* power-up deck with an ideal 20 ns ramp), so 1.28, 1.23 and 1.72 pF. The capacitor takes the largest.
* The array's own charge is small below 0.2 V and peaks near 3 pF while the cells resolve, and its ramp
* reads 5 to 9% longer in the power-up deck than here.
carray vdda vss 1.7p
iload vdda vss pwl 0 0 1200n 0 1210n 100u 1600n 100u 1610n 0

.control
set num_threads=1
save v(vdd) i(vdd) v(vdda) v(hdr_on) v(xdut.gate) v(xdut.clamp)
tran 0.1n 2100n

meas tran supply find v(vdd) at=50n
let level98 = 0.98*supply
let level10 = 0.1*supply
let level90 = 0.9*supply
let level50 = 0.5*supply
meas tran t_on trig at=0 targ v(hdr_on) val=$&level50 rise=1
meas tran t_start trig at=0 targ v(vdda) val=$&level10 rise=1
meas tran t_top trig at=0 targ v(vdda) val=$&level90 rise=1
meas tran t_98 trig at=0 targ v(vdda) val=$&level98 rise=1
meas tran rail_loaded find v(vdda) at=1500n
meas tran t_off trig at=0 targ v(hdr_on) val=$&level50 fall=1
meas tran rail_after_off find v(vdda) at=2000n
meas tran t_gate_high when v(xdut.gate)=$&level90 td=1700n rise=1
meas tran t_clamp_on when v(xdut.clamp)=$&level50 rise=last
meas tran rail_lowest min v(vdda) from=100n to=1000n
meas tran gate_highest max v(xdut.gate) from=0 to=2100n
meas tran gate_at_clamp find v(xdut.gate) when v(xdut.clamp)=$&level50 rise=last
meas tran gate_lowest_clamped min v(xdut.gate) from=$&t_clamp_on to=2100n
meas tran rail_highest max v(vdda) from=1800n to=2100n
meas tran supply_lowest min i(vdd) from=100n to=300n

let ramp98_ns = (t_98 - t_on)*1e9
let dead_ns = (t_start - t_on)*1e9
let ramp_10_90_ns = (t_top - t_start)*1e9
let drop_mv = (supply - rail_loaded)*1e3
let rail_200ns_mv = rail_after_off*1e3
let clamp_after_gate_ns = (t_clamp_on - t_gate_high)*1e9
let clamp_after_off_ns = (t_clamp_on - t_off)*1e9
let gate_at_clamp_mv = (supply - gate_at_clamp)*1e3

* CLAMP AGAINST THE SWITCH
* The clamp pulls VDDA down through the ramp capacitor's other plate, so the gate sags below VDD while the
* clamp is on; the sag must stay well inside the switch's threshold.
let gate_sag_mv = (supply - gate_lowest_clamped)*1e3
let inrush_ua = -supply_lowest*1e6

* DR20
* The gate falls by about |Vtp| before the switch conducts, while the clamp still holds the rail. The dip,
* the gate's rise above VDD, and the rail's rise above VDD as HDR_ON falls are printed to judge the junctions.
let rail_dip_mv = -rail_lowest*1e3
let gate_over_vdd_mv = (gate_highest - supply)*1e3
let rail_over_vdd_mv = (rail_highest - supply)*1e3
print ramp98_ns dead_ns ramp_10_90_ns drop_mv rail_200ns_mv clamp_after_gate_ns clamp_after_off_ns gate_at_clamp_mv gate_sag_mv rail_dip_mv gate_over_vdd_mv rail_over_vdd_mv inrush_ua
.endc
.end
