Humvert power-up state against temperature
.include ../circuits/puf_core.sp

.include core_ramp.inc

* SOLVER
* As the power-up deck: the cells set the step only at a charge tolerance below their own charges.
.option chgtol=1e-18 trtol=1 klu

.control
set num_threads=1
set numdgt=10
let cells = 256
let temperatures = 5
let states = vector(cells*temperatures)
let early_mv = vector(temperatures)

* SAVES
save v(vdd) hdr_on vdda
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
* Each temperature starts from its own idle operating point. The mismatch draws are made once, when
* the netlist is read, so every temperature sees the same cells. Only the ramp and the cells'
* resolution are simulated, 490 ns past HDR_ON; the states are read at the last point.
let k = 0
let unresolved = 0
foreach temperature -40 -5 25 60 110
  option temp=$temperature
  tran 5n 500n
  let last = length(time) - 1
  if time[last] < 499.9e-9
    let t_stop = time[last]
    echo "ramp at $temperature C stopped at $&t_stop s"
    quit 1
  end
  meas tran supply find v(vdd) at=5n
  let half = supply / 2
  meas tran t_half when v(vdda)=$&half rise=1
  let early_sum = 0
  let r = 0
  while r < 16
    set rr = "$&r"
    let c = 0
    while c < 16
      set cc = "$&c"
      let index = k*cells + r*16 + c
      let q_end = v(xcore.xr{$rr}c{$cc}_q)[last]
      let qb_end = v(xcore.xr{$rr}c{$cc}_qb)[last]
      let const.states[index] = q_end gt qb_end
      if abs(q_end - qb_end) < half
        let const.unresolved = const.unresolved + 1
      end
      meas tran early_q find v(xcore.xr{$rr}c{$cc}_q) at=$&t_half
      meas tran early_qb find v(xcore.xr{$rr}c{$cc}_qb) at=$&t_half
      let early_sum = early_sum + abs(early_q - early_qb)
      let c = c + 1
    end
    let r = r + 1
  end
  let const.early_mv[k] = 1000 * early_sum / cells
  destroy
  let k = k + 1
end

* COUNTS
* The third block of states is the 25 C reference. A cell still unresolved at the end of a ramp
* makes its state a guess, so such a run prints no figure.
if unresolved > 0
  echo "$&unresolved cell states unresolved at the end of a ramp"
  quit 1
end
let cold = 0
let hot = 0
let any = 0
let i = 0
while i < cells
  let reference = states[2*cells + i]
  let moved = 0
  let k = 0
  while k < temperatures
    let moved = moved + (states[k*cells + i] ne reference)
    let k = k + 1
  end
  let cold = cold + (states[i] ne reference)
  let hot = hot + (states[4*cells + i] ne reference)
  let any = any + (moved gt 0)
  let i = i + 1
end
* CHANGED CELLS AT EACH TEMPERATURE
let changed_pct = vector(temperatures)
let k = 0
while k < temperatures
  let changed = 0
  let i = 0
  while i < cells
    let changed = changed + (states[k*cells + i] ne states[2*cells + i])
    let i = i + 1
  end
  let changed_pct[k] = 100 * changed / cells
  let k = k + 1
end

let cold_pct = 100 * cold / cells
let hot_pct = 100 * hot / cells
let any_pct = 100 * any / cells
let split_mv = early_mv[2]

* FIGURES
echo "cold_pct = $&cold_pct"
echo "hot_pct = $&hot_pct"
echo "any_pct = $&any_pct"
echo "split_mv = $&split_mv"
echo "early_split_mv at -40 -5 25 60 110 C: $&early_mv"
echo "changed_pct at -40 -5 25 60 110 C: $&changed_pct"
.endc
.end
