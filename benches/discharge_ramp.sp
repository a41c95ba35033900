Humvert power-up after a discharge against power-up from idle
.include ../circuits/puf_macro.sp
.include ../circuits/puf_core.sp

* SUPPLY
vsupply vdd 0 {vdd}

* CONTROL SOURCES
* The .control block sets the four moving controls before each run. They start as the controller
* leaves the end of a discharge: DIS high with the periphery awake, WL_PARK rising two CLK edges
* before DIS falls, and SLEEP and HDR_ON rising and WL_PARK falling on the edge after. Every edge is
* 200 ps after a CLK edge.
vdis dis_source 0 pulse(0 0 1 100p 100p 1 2)
vwl_park wl_park_source 0 pulse(0 0 1 100p 100p 1 2)
vsleep sleep_source 0 pulse(0 0 1 100p 100p 1 2)
vhdr_on hdr_on_source 0 pulse(0 0 1 100p 100p 1 2)
vstatic_high high_source 0 {vdd}
vstatic_low low_source 0 0

* RUN SET
* The parameter late picks the runs of this deck (see RUNS below); the .control block reads it off
* this source at the operating point.
vlate late_level 0 {late}

* CONTROL DRIVERS
* Each control input comes from an always-on sg13g2_buf_2, as in the SoC's controller.
rdis_in dis_source dis_in 100
xdrive_dis dis dis_in vdd 0 sg13g2_buf_2
rwl_park_in wl_park_source wl_park_in 100
xdrive_wl_park wl_park wl_park_in vdd 0 sg13g2_buf_2
rsleep_in sleep_source sleep_in 100
xdrive_sleep sleep sleep_in vdd 0 sg13g2_buf_2
rhdr_on_in hdr_on_source hdr_on_in 100
xdrive_hdr_on hdr_on hdr_on_in vdd 0 sg13g2_buf_2
raclk_in high_source aclk_in 100
xdrive_aclk aclk aclk_in vdd 0 sg13g2_buf_2
rlow_in low_source low_in 100
xdrive_rd rd low_in vdd 0 sg13g2_buf_2
xdrive_wr wr low_in vdd 0 sg13g2_buf_2
xdrive_hold_en hold_en low_in vdd 0 sg13g2_buf_2
xdrive_row0 row0 low_in vdd 0 sg13g2_buf_2
xdrive_row1 row1 low_in vdd 0 sg13g2_buf_2
xdrive_row2 row2 low_in vdd 0 sg13g2_buf_2
xdrive_row3 row3 low_in vdd 0 sg13g2_buf_2
xdrive_d0 d0 low_in vdd 0 sg13g2_buf_2
xdrive_d1 d1 low_in vdd 0 sg13g2_buf_2
xdrive_d2 d2 low_in vdd 0 sg13g2_buf_2
xdrive_d3 d3 low_in vdd 0 sg13g2_buf_2
xdrive_d4 d4 low_in vdd 0 sg13g2_buf_2
xdrive_d5 d5 low_in vdd 0 sg13g2_buf_2
xdrive_d6 d6 low_in vdd 0 sg13g2_buf_2
xdrive_d7 d7 low_in vdd 0 sg13g2_buf_2
xdrive_d8 d8 low_in vdd 0 sg13g2_buf_2
xdrive_d9 d9 low_in vdd 0 sg13g2_buf_2
xdrive_d10 d10 low_in vdd 0 sg13g2_buf_2
xdrive_d11 d11 low_in vdd 0 sg13g2_buf_2
xdrive_d12 d12 low_in vdd 0 sg13g2_buf_2
xdrive_d13 d13 low_in vdd 0 sg13g2_buf_2
xdrive_d14 d14 low_in vdd 0 sg13g2_buf_2
xdrive_d15 d15 low_in vdd 0 sg13g2_buf_2

* OUTPUT LOADS
xload_q0 q0_load q0 vdd 0 sg13g2_buf_1
xload_q1 q1_load q1 vdd 0 sg13g2_buf_1
xload_q2 q2_load q2 vdd 0 sg13g2_buf_1
xload_q3 q3_load q3 vdd 0 sg13g2_buf_1
xload_q4 q4_load q4 vdd 0 sg13g2_buf_1
xload_q5 q5_load q5 vdd 0 sg13g2_buf_1
xload_q6 q6_load q6 vdd 0 sg13g2_buf_1
xload_q7 q7_load q7 vdd 0 sg13g2_buf_1
xload_q8 q8_load q8 vdd 0 sg13g2_buf_1
xload_q9 q9_load q9 vdd 0 sg13g2_buf_1
xload_q10 q10_load q10 vdd 0 sg13g2_buf_1
xload_q11 q11_load q11 vdd 0 sg13g2_buf_1
xload_q12 q12_load q12 vdd 0 sg13g2_buf_1
xload_q13 q13_load q13 vdd 0 sg13g2_buf_1
xload_q14 q14_load q14 vdd 0 sg13g2_buf_1
xload_q15 q15_load q15 vdd 0 sg13g2_buf_1
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f

* MACRO
xdut aclk rd wr dis wl_park hdr_on sleep hold_en row0 row1 row2 row3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 puf_macro

* SOLVER
* As the power-up deck: the cells set the step only at a charge tolerance below their own charges.
.option chgtol=1e-18 trtol=1 klu

.control
set num_threads=1
set numdgt=10

* SUPPLY LEVEL AND RUN SET
let supply = 0
let late = 0
op
let const.supply = v(vdd)
let const.late = v(late_level)
destroy
if late ne 0 and late ne 1
  echo "late is $&late; it must be 0 or 1"
  quit 1
end

* RUNS
* The two rows read two run sets, so that no run holds all six ramps. Each run is a ramp of kind 0 (on
* the first idle edge after the discharge), 1 (from the idle operating point: SLEEP high, word lines
* and drivers low, every node at rest) or 2 (the controller's ramp for a PWRUP rise 3 us into the
* idle: a wake of 8 cycles, a discharge of 64 and the ramp on the first idle edge after it).
* late = 0: kind 0 at 25, 110 and -40 C, and kind 1 at 25 C, for discharge_ramp_drift.
* late = 1: kind 0 and kind 2 at 25 C, for discharge_ramp_repeat.
* The mismatch draws are made once, when the netlist is read, so every run sees the same cells. The
* ramps from idle at other temperatures are the tempdrift deck's.
let cells = 256
if late = 0
  let runs = 4
  let run_temperature = vector(runs)
  let run_kind = vector(runs)
  let run_temperature[0] = 25
  let run_temperature[1] = 110
  let run_temperature[2] = -40
  let run_temperature[3] = 25
  let run_kind[0] = 0
  let run_kind[1] = 0
  let run_kind[2] = 0
  let run_kind[3] = 1
else
  let runs = 2
  let run_temperature = vector(runs)
  let run_kind = vector(runs)
  let run_temperature[0] = 25
  let run_temperature[1] = 25
  let run_kind[0] = 0
  let run_kind[1] = 2
end
let states = vector(cells*runs)
let start_mv = vector(runs)
let split_mv = vector(runs)
let t_park = 130.2e-9
let t_dis = 170.2e-9
let t_idle = 190.2e-9
let t_wake = 3190.2e-9
let t_dis_again = 3350.2e-9
let t_idle_again = 4650.2e-9
let period = t_idle_again - t_idle
let idle_width = t_wake - t_idle
let gap_width = t_dis_again - t_dis

* SAVES
save v(vdd) dis wl_park sleep hdr_on xdut.vdda xdut.wl0 xdut.xrowdec.vwl xdut.xcore.bl0 xdut.xcore.blb0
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

* MEASURE GUARD
* A failed measure keeps its old value, so each starts from this one, and one that still holds it has
* failed.
let unset = -1e30
let missing = 0

let unresolved = 0
let k = 0
while k < runs
  let temperature = run_temperature[k]
  let kind = run_kind[k]
  option temp=$&temperature

  * CONTROL EDGES
  * Kind 2 repeats its edges one period later: the second DIS high, WL_PARK high and SLEEP low
  * are the second pulses of each source.
  if kind = 0
    alter @vdis[pulse] = [ $&supply 0 $&t_dis 100p 100p 1 2 ]
    alter @vwl_park[pulse] = [ 0 $&supply $&t_park 100p 100p 60n 2 ]
    alter @vsleep[pulse] = [ 0 $&supply $&t_idle 100p 100p 1 2 ]
    alter @vhdr_on[pulse] = [ 0 $&supply $&t_idle 100p 100p 1 2 ]
    let t_header = t_idle
  end
  if kind = 1
    alter @vdis[pulse] = [ 0 0 $&t_dis 100p 100p 1 2 ]
    alter @vwl_park[pulse] = [ 0 0 $&t_park 100p 100p 60n 2 ]
    alter @vsleep[pulse] = [ $&supply $&supply $&t_idle 100p 100p 1 2 ]
    alter @vhdr_on[pulse] = [ 0 $&supply $&t_idle 100p 100p 1 2 ]
    let t_header = t_idle
  end
  if kind = 2
    alter @vdis[pulse] = [ $&supply 0 $&t_dis 100p 100p $&gap_width $&period ]
    alter @vwl_park[pulse] = [ 0 $&supply $&t_park 100p 100p 60n $&period ]
    alter @vsleep[pulse] = [ 0 $&supply $&t_idle 100p 100p $&idle_width $&period ]
    alter @vhdr_on[pulse] = [ 0 $&supply $&t_idle_again 100p 100p 1 2 ]
    let t_header = t_idle_again
  end
  let t_end = t_header + 490e-9
  * The step may grow to 50 ns in the idle and the discharges; capped at the 5 ns print step, the
  * late ramp's run took 4,117 points against 3,237. The ramps keep the steps that the cells' charges
  * set.
  tran 5n $&t_end 0 50n

  * RUN END
  * A stopped run keeps its vectors up to the last point and a failed measure its old value, so a
  * run that did not reach its end prints no figure.
  let last = length(time) - 1
  if time[last] < t_end - 1e-10
    let t_stop = time[last]
    echo "run $&k at $&temperature C stopped at $&t_stop s"
    quit 1
  end

  * STATES AND START
  * The start is read where HDR_ON crosses half the supply, before the rail moves.
  let half = supply / 2
  let t_start = unset
  meas tran t_start when v(hdr_on)=$&half rise=1
  if t_start < t_header
    echo "run $&k: HDR_ON crossing not found after $&t_header s"
    quit 1
  end
  let start_sum = 0
  let split_sum = 0
  let r = 0
  while r < 16
    set rr = "$&r"
    let c = 0
    while c < 16
      set cc = "$&c"
      let q_end = v(xdut.xcore.xr{$rr}c{$cc}_q)[last]
      let qb_end = v(xdut.xcore.xr{$rr}c{$cc}_qb)[last]
      let const.states[k*cells + r*16 + c] = q_end gt qb_end
      if abs(q_end - qb_end) < half
        let const.unresolved = const.unresolved + 1
      end
      let start_q = unset
      let start_qb = unset
      meas tran start_q find v(xdut.xcore.xr{$rr}c{$cc}_q) at=$&t_start
      meas tran start_qb find v(xdut.xcore.xr{$rr}c{$cc}_qb) at=$&t_start
      let const.missing = const.missing + (start_q eq unset) + (start_qb eq unset)
      let start_sum = start_sum + start_q + start_qb
      let split_sum = split_sum + abs(start_q - start_qb)
      let c = c + 1
    end
    let r = r + 1
  end
  let const.start_mv[k] = 1000 * start_sum / (2 * cells)
  let const.split_mv[k] = 1000 * split_sum / cells
  destroy
  let k = k + 1
end

if missing > 0
  echo "$&missing measures failed"
  quit 1
end

* A cell still unresolved at the end of a ramp makes its state a guess, so such a run prints no figure.
if unresolved > 0
  echo "$&unresolved cell states unresolved at the end of a ramp"
  quit 1
end

* COMPARISONS
* late = 0: 110 C after the discharge against 25 C after the discharge and from idle, then -40 C the
* same, then the two starts at 25 C. late = 1: the first-edge ramp against the late one.
* The pair lists have room for five pairs in both sets; the late set uses the first.
let first = vector(5)
let second = vector(5)
let differ = vector(5)
if late = 0
  let pairs = 5
  let first[0] = 1
  let second[0] = 0
  let first[1] = 1
  let second[1] = 3
  let first[2] = 2
  let second[2] = 0
  let first[3] = 2
  let second[3] = 3
  let first[4] = 0
  let second[4] = 3
else
  let pairs = 1
  let first[0] = 0
  let second[0] = 1
end
let p = 0
while p < pairs
  let count = 0
  let i = 0
  while i < cells
    let count = count + (states[first[p]*cells + i] ne states[second[p]*cells + i])
    let i = i + 1
  end
  let differ[p] = count
  let p = p + 1
end

* FIGURES
let start_mv_25 = start_mv[0]
let split_mv_25 = split_mv[0]
if late = 0
  let worst_pct = 100 * vecmax(differ[0,3]) / cells
  let after_hot_pct = 100 * differ[0] / cells
  let hot_after_idle_pct = 100 * differ[1] / cells
  let after_cold_pct = 100 * differ[2] / cells
  let cold_after_idle_pct = 100 * differ[3] / cells
  let same_25_bits = differ[4]
  echo "worst_pct = $&worst_pct"
  echo "after_hot_pct = $&after_hot_pct"
  echo "hot_after_idle_pct = $&hot_after_idle_pct"
  echo "after_cold_pct = $&after_cold_pct"
  echo "cold_after_idle_pct = $&cold_after_idle_pct"
  echo "same_25_bits = $&same_25_bits"
else
  let repeat_bits = differ[0]
  let split_mv_late = split_mv[1]
  echo "repeat_bits = $&repeat_bits"
  echo "split_late_mv = $&split_mv_late"
end
echo "start_mv = $&start_mv_25"
echo "split_mv = $&split_mv_25"
echo "start_mv of each run: $&start_mv"
echo "split_mv of each run: $&split_mv"
.endc
.end
