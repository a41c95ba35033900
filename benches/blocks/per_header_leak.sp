Header and clamp leakage
.include ../../circuits/puf_header.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vss vss 0 0

* HDR_ON DRIVER
* The driver has its own supply, so the current from VDD is the header alone.
von on_src 0 pwl 0 0 3000n 0 3000.1n {vdd}
ron on_src on_res 200
xdrive hdr_on on_res vdrive vss sg13g2_buf_2

xdut vdd vdda hdr_on vss puf_header
carray vdda vss 1.7p  ; array capacitance as in per_header_ramp, no cell current

.control
set num_threads=1
save i(vdd) i(vdrive) v(vdda) v(xdut.gate)
tran 1n 7000n
meas tran current_off avg i(vdd) from=1500n to=2900n
meas tran current_on avg i(vdd) from=5000n to=7000n
meas tran rail_on find v(vdda) at=7000n
meas tran drive_on avg i(vdrive) from=5000n to=7000n
let off_na = -current_off*1e9
let on_na = -current_on*1e9
let rail_on_mv = rail_on*1e3

* The driver's supply carries the buffer's own leakage and the header's input gates.
let drive_on_na = -drive_on*1e9
print off_na on_na rail_on_mv drive_on_na
.endc
.end
