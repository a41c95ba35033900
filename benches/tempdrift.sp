Humvert power-up state against temperature
.include ../circuits/puf_core.sp

.include core_ramp.inc

* SOLVER
* The default charge tolerance (1e-14 C) lies above every charge of a cell, so the cells set no step
* until they resolve, and a Newton failure there never recovers (doc/failures.md). trtol 1, which the
* power-up deck takes, would put five ramps over the run limit at ss_cold.
.option chgtol=1e-18 trtol=3 klu

.control
set num_threads=1
set numdgt=10

* SAVES
save v(vdd) i(vsupply) hdr_on vdda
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

* RAMPS
* The plots of the ramps at -40, -5, 25, 60 and 110 C are named in ramp0 to ramp4. A stopped ramp keeps
* its vectors up to the last point, so a run with one prints no figure.
let k = 0
foreach temperature -40 -5 25 60 110
  set kk = "$&k"
  option temp=$temperature
  tran 5n 1.3400e-06
  let t_last = time[length(time)-1]
  if t_last < 1.339e-6
    echo "ramp at $temperature C stopped at $&t_last s"
    quit 1
  end
  set ramp{$kk} = "$curplot"
  let k = k + 1
end
setplot const
let differ_cold = 0
let differ_hot = 0
let differ_any = 0
let split_sum = 0
let r = 0
while r < 16
  set rr = "$&r"
  let c = 0
  while c < 16
    set cc = "$&c"
    setplot $ramp2
    meas tran state_q find v(xcore.xr{$rr}c{$cc}_q) at=1.3200e-06
    meas tran state_qb find v(xcore.xr{$rr}c{$cc}_qb) at=1.3200e-06
    setplot const
    let reference = {$ramp2}.state_q gt {$ramp2}.state_qb
    let split_sum = split_sum + abs({$ramp2}.state_q - {$ramp2}.state_qb)
    let moved = 0
    setplot $ramp0
    meas tran state_q find v(xcore.xr{$rr}c{$cc}_q) at=1.3200e-06
    meas tran state_qb find v(xcore.xr{$rr}c{$cc}_qb) at=1.3200e-06
    setplot const
    let flipped = ({$ramp0}.state_q gt {$ramp0}.state_qb) ne reference
    let differ_cold = differ_cold + flipped
    let moved = moved + flipped
    setplot $ramp1
    meas tran state_q find v(xcore.xr{$rr}c{$cc}_q) at=1.3200e-06
    meas tran state_qb find v(xcore.xr{$rr}c{$cc}_qb) at=1.3200e-06
    setplot const
    let flipped = ({$ramp1}.state_q gt {$ramp1}.state_qb) ne reference
    let moved = moved + flipped
    setplot $ramp3
    meas tran state_q find v(xcore.xr{$rr}c{$cc}_q) at=1.3200e-06
    meas tran state_qb find v(xcore.xr{$rr}c{$cc}_qb) at=1.3200e-06
    setplot const
    let flipped = ({$ramp3}.state_q gt {$ramp3}.state_qb) ne reference
    let moved = moved + flipped
    setplot $ramp4
    meas tran state_q find v(xcore.xr{$rr}c{$cc}_q) at=1.3200e-06
    meas tran state_qb find v(xcore.xr{$rr}c{$cc}_qb) at=1.3200e-06
    setplot const
    let flipped = ({$ramp4}.state_q gt {$ramp4}.state_qb) ne reference
    let differ_hot = differ_hot + flipped
    let moved = moved + flipped
    let differ_any = differ_any + (moved gt 0)
    let c = c + 1
  end
  let r = r + 1
end
let cold_pct = differ_cold / 2.56
let hot_pct = differ_hot / 2.56
let any_pct = differ_any / 2.56
let split_mv = split_sum / 256 * 1000

* FIGURES
echo "cold_pct = $&cold_pct"
echo "hot_pct = $&hot_pct"
echo "any_pct = $&any_pct"
echo "split_mv = $&split_mv"
.endc
.end
