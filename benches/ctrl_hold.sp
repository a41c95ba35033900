Humvert controller hold current, mapped netlist from the flow at ff_hot
.lib cornerMOSlv.lib mos_ff
.include sg13g2_stdcell.spice
.include ../build/flow/hold/puf_ctrl.sp

* HOLD STATE
* A gate-level simulation of the same netlist ran from reset through one normal-mode use into the
* hold; these conditions put its registers and the access-gate latch where it left them.
.include ../build/flow/hold/state.ic

.param vdd=1.32
.temp 110
.option klu

* SUPPLY
vctrl vdd_ctrl 0 {vdd}

* PINS IN THE HOLD
* CLK stopped low, reset released, PWRUP high, and Q clamped low by the sleeping macro.
vclk clk 0 0
vrst rst_n 0 {vdd}
vpwrup pwrup 0 {vdd}
vtm tm 0 0
vscan scan_in 0 0
vq q 0 0

xctrl clk rst_n pwrup tm scan_in
+ q q q q q q q q q q q q q q q q
+ scan_out scan_valid done fail hdr_on dis wl_park sleep hold_en aclk rd wr row3 row2 row1 row0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd_ctrl 0 puf_ctrl

* OUTPUT LOADS
* The macro's input buffers and wiring, about 5 fF each.
cscan_out scan_out 0 5f
cscan_valid scan_valid 0 5f
cdone done 0 5f
cfail fail 0 5f
chdr_on hdr_on 0 5f
cdis dis 0 5f
cwl_park wl_park 0 5f
csleep sleep 0 5f
chold_en hold_en 0 5f
caclk aclk 0 5f
crd rd 0 5f
cwr wr 0 5f
crow0 row0 0 5f
crow1 row1 0 5f
crow2 row2 0 5f
crow3 row3 0 5f
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
cd4 d4 0 5f
cd5 d5 0 5f
cd6 d6 0 5f
cd7 d7 0 5f
cd8 d8 0 5f
cd9 d9 0 5f
cd10 d10 0 5f
cd11 d11 0 5f
cd12 d12 0 5f
cd13 d13 0 5f
cd14 d14 0 5f
cd15 d15 0 5f

.control
set num_threads=1
save i(vctrl) v(done) v(fail) v(sleep) v(hold_en) v(hdr_on) v(dis) v(wl_park) v(aclk) v(rd) v(wr) v(scan_out)
+ v(scan_valid) v(row0) v(row1) v(row2) v(row3) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
+ v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(xctrl.xstate_0__dffe_pn0p_.net5) v(xctrl.xstate_1__dffe_pn0p_.net5)
+ v(xctrl.xstate_2__dffe_pn0p_.net5) v(xctrl.xstate_3__dffe_pn0p_.net5)
tran 1n 200n

* PINS AND STATE
* The hold raises SLEEP, HOLD_EN, HDR_ON and DONE, keeps ACLK high, and holds every other output
* low; the state register reads HOLD (1010). A measure that fails keeps its old
* value, so each one starts from a value that counts as wrong.
let half = 0.5 * 1.32
let wrong = 0
foreach node sleep hold_en hdr_on done aclk xctrl.xstate_1__dffe_pn0p_.net5 xctrl.xstate_3__dffe_pn0p_.net5
  let level = 0
  meas tran level find v($node) at=190n
  if level < half
    echo "error: $node is low in the hold"
    let wrong = wrong + 1
  end
end
foreach node fail dis wl_park rd wr scan_out scan_valid row0 row1 row2 row3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 xctrl.xstate_0__dffe_pn0p_.net5 xctrl.xstate_2__dffe_pn0p_.net5
  let level = 1.32
  meas tran level find v($node) at=190n
  if level > half
    echo "error: $node is high in the hold"
    let wrong = wrong + 1
  end
end

* CURRENT
let supply = 1
meas tran supply avg i(vctrl) from=100n to=200n
if supply >= 0
  echo "error: no supply current was measured"
  quit 1
end
let ctrl_hold_ua = -supply * 1e6
echo "hold_pins_wrong = $&wrong"
echo "ctrl_hold_ua = $&ctrl_hold_ua"
if wrong > 0
  quit 1
end
quit 0
.endc
.end
