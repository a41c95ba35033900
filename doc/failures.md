# Design failures

Each failure met while building the macro, with its cause and the fix. Open ones say so.

## Power-up skewed to 1 by the end of the discharge
The first whole-macro power-up at tt gave a Hamming weight of 0.875, and without mismatch every cell powered up to 1. When DIS fell, DT dropped at once (D is low outside writes) while DC stayed high and the word lines were still up. The falling DT gate coupled onto BLB and through the open access device into qb, so qb started the ramp about 130 mV below q. We now hold both data drives high from a delayed copy of DIS (discharge hold in puf_timer), so the word lines and WEN are down before either bit line is released. Without mismatch q and qb now start the ramp equal to the microvolt.

## Input latches closed through the discharge
With DIS folded into the access term of puf_timer, LE was low during the discharge and in the operating point, so the 22 input latches held and were bistable there. LE is now forced high while DIS is high, when RD, WR and D are low anyway. Precharge still follows the non-overlapped signal.

## ngspice stops while the 256 cells resolve (open)
In about half of the whole-macro power-up runs at the default options ngspice stops with "timestep too small" at the moment the array resolves (VDDA near 0.45 to 0.5 V). The node it names is just the first unknown in its list. The landed decks tried gear and trapezoidal integration, backward Euler, reltol 1e-4 and 1e-3, vntol 1e-4 with abstol 1e-10, gmin 1e-11 to 1e-9, rshunt 1e10 and 1e12, pivrel 1e-2 and 1e-1, KLU, itl4 100, trtol 1, bypass off, a maximum step of 0.25 ns, a stiffer or softer supply, 10 fF on every input pin and several header variants, at close to even odds.

A reproducer of 256 bare cells (bit lines at VDD, word line low) on an ideal 500 ns rail ramp through 10 ohm stops the same way at 362.5 ns, at the default options and with a last attempted step of 6.25e-21 s. 16 cells, or any 32 of them with the rest unpowered, run through, so the stop grows with the number of cells that resolve together. trtol 1e3 and 1e6, itl4 50 and rshunt 1e9 to 1e15 change nothing, so neither the truncation estimate nor the iteration limit ends the run: Newton fails at every step size. Restarted with uic from the last accepted state, the deck ran on with steps doubling from 50 ps, and stopped again right after its first 1.6 ns step. Restarted from that state with a 10 ps maximum step, it ran 20 ns on. The state is therefore sound, and a step that is too long for the resolving cells leaves Newton where no shorter step recovers it. The runs that pass are those in which the step stays short while the cells resolve.

Our earlier entry said that ngspice sets its time step from linear capacitors alone. That was wrong. The charges of the kit's OSDI devices do enter the truncation error, but each charge is judged against a tolerance of reltol times the larger of the charge and chgtol, over the step. The default chgtol of 1e-14 C lies above every charge of a cell (about 1e-16 C), so the cells set no step until it is too late. With chgtol 1e-18 and trtol 3 the step follows the cells (15 to 120 ps while they resolve), and the whole-macro power-up deck ran through at tt on both samples (2,246 and 2,307 time points, about 3.6 minutes of CPU each). Even so, three of the ten runs of the temperature bench in the whole sign-off run (ss_cold sample 2 and both fs_hot runs) stopped in one of their five ramps. On the ss_cold one, trtol 2 and chgtol 1e-19 stopped too, and trtol 1 ran through in 11.8 minutes of CPU, too close to the limit to adopt (doc/runs.md). The 0.2 fF of Metal1 on each storage node stays, as wiring.

After the fix of the discharge order the temperature bench at tt stopped on both samples (in the 25 C ramp of sample 1 and the -5 C ramp of sample 2), while the power-up bench ran through at tt and ss_cold on both. A faster header ramp (88 ns) stopped earlier in the ramp on both samples. Which of the NaN paths below ends these ramps is not known yet.

The tight tolerance makes every access expensive. On one access deck (header on, cells set by .ic, no ramp) a read took 72 time points at the default options, 148 at chgtol 1e-15, 244 at 1e-16, 397 at 1e-18 with trtol 7 and 607 with trtol 3.

## Power-up state moves with temperature (open)
With the ramps carried, the temperature bench gave its first figures: between 25 and 110 C, 13 to 26% of
the cells change their power-up value at tt, ss_cold and ff_hot, and 7 to 10% between 25 and -40 C at
tt and ff_hot, against 8% for both. Only sf_cold comes close. A few percent of the cells are decided by
the solver's settings (doc/runs.md), so most of this is the circuit. 256 bare cells on an ideal 500 ns
ramp, with no header and no periphery, still changed 25 to 28 of their values between 25 and 110 C
(seed 1, tt), about 10%, whether the bit lines sat at VDD, at 0 V or floated, and 3 to 9 between 25 and
-40 C. So the cell alone is over the limit when hot, and the header and periphery add the rest. Our
reading is that the pull-down pair (0.30/0.13 um) still carries enough of the offset that cells whose
NMOS and PMOS draws oppose each other change sides as the two temperature coefficients part; a
pull-down with more area, so that the pull-up pair decides, is the first thing to try. The longer
pull-up planned for the hold works against this and must be weighed with it.

## VDDA swings at the first controller edge
When the controller's first outputs moved at 10.25 ns of a use (DIS and ACLK rise with the header off),
VDDA swung to +106 mV and then to -79 mV within about 2 ns, under gear as under trapezoidal
integration, so it was the circuit and not the integrator. The decoder took DIS directly, so the word
lines rose before precharge was off and before the drivers had pulled the bit lines low. The
precharged bit lines charged the storage nodes (q of r0c0 to 0.55 V) and the nodes lifted VDDA through
the pull-up drains into the n-well. The same edge was the first place where whole-macro runs stopped:
with the clock drawn in the co-simulation, seeds 2 and 3 of four stopped there under KLU at chgtol
1e-18, and so did gear at the default tolerances.

DIS now only selects every row in the decoder, and the word lines rise with WLE, which the timer raises
one lag after PCH_N. In the discharge WEN follows PCH_N instead of WLE (an a22oi in place of the
o21ai), so the order is precharge off, drivers on, word lines up. The block bench of the timer at tt
gives PCH_N up at 45.45 ns, WEN at 45.82 ns and the word line at 46.21 ns, where the word line used to
rise 0.08 ns after PCH_N and 0.5 ns before WEN. In the use deck at tt, seed 2, VDDA now moves between
+20 and -8 mV after the first edge and q of r0c0 peaks at 110 mV, and all four seeds (1 to 4, KLU,
chgtol 1e-18) pass the edge. The write access keeps its non-overlap: WEN falls 0.35 ns before PCH_N
(0.46 ns before the change). The dip at the start of a ramp (DR20) is a separate item and still open.

## Drawn cell over its area (open)
The first drawn cell is 3.94 x 1.16 um, 4.57 um2 against the 3.5 um2 planned, and the array with its
dummy ring, tie rows and buses takes 1,909 um2 against 1,150 um2. Much of the cell width is the N+ to
well and well to P+ spacing (0.31 um each) between the two device columns of each half. A tighter
cell has not been tried.

## Trapezoidal ringing on stiff nodes
At the first controller edge of a use (10.25 ns), DIS and ACLK rang by about 1.3 mV from one time point to the next under trapezoidal integration at the default options, and VDDA swung between +0.1 and -0.08 V. Under KLU the run stopped there at 15 ns. The 200 ohm drives into about 5 fF have time constants of a picosecond, far below the step, which is where trapezoidal integration does not damp. Gear removes the ringing (DIS and ACLK stay at 1.200 V).

## Breakpoints to hold the step through the ramp (tried, not kept)
A source with no load whose corners are breakpoints every 1 ns over the ramp carried the power-up deck through at the default options (seeds 1, 2 and 3) and under gear, 1,732 to 3,114 points in all. Against chgtol 1e-18 with trtol 3, the power-up states differed in 3 and 9 cells at the default options and in none under gear with 1 ns breakpoints. In the whole use the same idea did not hold. Gear with 1 ns breakpoints stopped in the ramp of sample 2 (1.85 us). Gear with breakpoints every 0.1 ns over the first controller edge and every 0.5 ns over the ramp, at trtol 20 or 50, carried the ramp and stopped at the first write-back accesses (3.51 to 4.23 us), after 4 to 10 minutes of CPU.

## Why a failed step never recovers
With `set ngdebug` the stopped runs report every node as NaN. ngspice starts each retry of a rejected
step from the last Newton iterate, not from the last accepted point, so once one iterate is NaN every
shorter step starts from NaN and fails. This is why no step size, trtol or itl4 ever recovered a run
(itl4 of 10, 40 and 100 gave the same iteration counts, so the attempts end before the limit), and why
a restart from the last accepted state runs on. Three ways to the first NaN were seen:
- A regenerative node stepped past. While a cell resolves, its unstable mode grows with a time
  constant that falls from nanoseconds to tens of picoseconds as VDDA rises, and the Jacobian of an
  implicit step becomes singular where the step is about twice that time constant. 256 bare cells on
  an ideal ramp stopped at the default tolerances with the step held to 1 ns and to 2 ns (seeds 1 and
  2, trapezoidal and gear). Only a truncation estimate that sees the cells' charges (chgtol 1e-18)
  keeps the step below the cells' own time constant while they resolve.
- Floating stack nodes. At reltol 3e-3 the write of an access deck rang between time points (the word
  line by 50 mV about 0 V) and left the stack node of an idle NOR2 in the timer at -0.88 V, an accepted
  but wrong point, before the stop. Gear carried the same deck at reltol 3e-3 and at trtol 20.
- KLU refactoring on an ill-conditioned matrix. KLU reuses its pivot order and does not check the new
  pivots, so a matrix of unpowered cells that have only gmin to ground can factor into NaN at a benign
  edge. At the first controller edge (chgtol 1e-18, trtol 3), seeds 2 and 3 of four stopped under KLU,
  Sparse 1.3 passed seeds 1 and 2, and gmin 1e-11 or rshunt 1e12 moved the stop from seed to seed.
  Sparse 1.3 is no cure on its own: gear at the default tolerances stopped at the same edge under it. The fix of the discharge
  order (see VDDA swings at the first controller edge) removed that stop on all four seeds, and the
  decks keep KLU, which is many times faster than Sparse 1.3 at ss_cold.

## Clock drawn in the co-simulation (tried, not kept)
CLK reaches only the controller, so we tried drawing it in Verilog inside the co-simulation
(`always #10`), which took the clock's time points away: under gear at the default tolerances a use
reached its ramp at 1.8 us in 554 time points. But d_cosim cannot abandon a time step. Icarus advanced to each clock edge as soon
as the analog solver tried a step past it, and when that step was rejected, a sense output that
changed just before the edge reached the controller after it. The runs printed 'time reversal in
Icarus Shim VPI' up to six times, and a controller that samples Q on that edge can read a stale bit.
With the clock as a pulse source every edge is a breakpoint and no step spans an edge. None of the
five pulse-clock logs of whole uses that we searched shows the message, so the pulse stays. It costs about 30 time points a cycle (a 2 us deck of a
resistor load, 2,971 points against 414 with tanh edges), and tanh edges were passed up to 2 ns late.

## A use does not fit 12 minutes (open)
At the default options an access of the whole macro takes about 75 time points, 6.1 Newton iterations a point and 18.6 ms a load of the 3,156 PSP devices, so about 11 s of CPU. The 64 accesses of a use alone then take about 12 minutes, before the ramp, and these options do not carry the ramp. Gear at trtol 50 brought an access down to about 50 points, but a use under it stopped at its first accesses. With the options that carry the whole use (chgtol 1e-18, trtol 3, KLU) each access takes about 800 points, and the use took 78 CPU-minutes at tt on both samples, with stream_errors 0. After the fix of the discharge order it took 82 CPU-minutes (about 100,800 points) on both samples, again with stream_errors 0 and FAIL low. The response deck keeps those options, stops at its limit in CI (12 minutes, 3 since the CI run went over 120 minutes), and its figure comes from the runs without the limit (doc/runs.md). Reaching 12 minutes needs fewer points or cheaper points in every access, which the circuit as drawn does not give.

## A planted fault that crashed instead of failing
The first circuit fault, the SAE delay chain pasted twice so that read_access must pass 4 ns, was tried
under `signoff run --only faults`. The faulted read run at ss_cold stopped in ngspice during its rail
ramp at 589 ns, before any access, so the fault was not caught, and the check also reran the whole clean
specification first. The read deck now holds only the core, decoder and timer, with the header on and
the cells set by .ic, so it has no ramp. With the chain pasted twice (tests/faults/sae_chain_twice.patch),
both ss_cold samples ran to the end and gave an access of 5.37 and 5.38 ns.

## Wire capacitors in the bitcell block LVS (open)
The first drawn array matched its schematic only against a copy of puf_bitcell without cwire_q and
cwire_qb, because the sign-off LVS refuses a schematic with ideal capacitors. They come out of the
cell once the drawn core is checked against puf_core, whose extraction then carries the real wiring of
the storage nodes.

## Smooth clock edges were sampled late
With CLK drawn by a B-source with tanh edges, the adc_bridge saw the clock only at the analog time points, and in the idle cycles of the stub co-simulation some edges reached the controller one 5 ns step late (SCAN_VALID high for 16.23 cycles). CLK is a pulse again, so each edge is a breakpoint.

## Controller ran at twice the clock rate under d_cosim
Through ngspice the controller finished its wait, its rows and its discharge in half the cycles. The
adc_bridge had a band between its low and high thresholds, so every CLK edge reached Icarus as 0 to X
and X to 1, and Verilog counts both as rising edges. The bridges now switch at one threshold, VDD/2,
and tests/cosim checks the controller's cycle counts through the harness (it fails 6 of 6 with the old
thresholds).

## PWL sources with repeated time points
The response and sequence decks put the edges they do not use all at one time past the end of the run,
so their PWRUP and RST_N sources had repeated, non-monotonic time points. Each unused edge now has its
own time.

## Rail ramp stopped at reltol 1e-4
The first whole-macro rail ramp stopped with "timestep too small" on node vdd at reltol 1e-4, under gear and under trapezoidal integration, and ran through at the default reltol of 1e-3. The sign-off configuration now uses the default reltol.

## Supply resistance stiffened the rail ramp
Behind 0.2 to 2 ohm of supply resistance, with or without 20 to 100 pF of decoupling, the same ramp stopped on node vdd. The benches now feed VDD from the source directly.

## Sense amplifier offset of 53 mV without mismatch
The NAND latch loaded the two StrongARM outputs differently in each stored state. Two inverters now sit between each output and the latch, the first with a low threshold so that the common dip of both outputs does not trip it. The offset without mismatch is now 0.006 mV.

## Sense amplifier offset sigma of 30 mV
With inputs of 1.2/0.25 um and latch NMOS of 1/0.13 um, the latch mismatch was hardly divided by the input stage, and the inputs ran at high overdrive with the bit lines near VDD. Longer latch NMOS (2/0.5 um), inputs of 2/0.4 um and a weaker tail (0.8 um) bring the sigma to 13.2 mV over 30 samples at tt.

## Sense amplifier kick-back (open)
The bit lines dip 140 to 207 mV when the sense amplifier fires, nearly all of it common mode. It grew with the offset fix and is not yet reduced.

## Clamp turned on before the switch gate was high
At tt the clamp came on 1.1 ns before the switch gate reached 90%, because a slow gate pull-up met a NAND2 that tripped early. The pull-up is now 2 um wide and the gate drives two inputs of a NAND3. The margin is 0.11 to 0.48 ns, thinnest at fs_hot.

## Precharge overlapped the discharge edges
WEN rose 0.10 ns before PCH_N at the start of the discharge, and a word line fell 0.17 ns after precharge returned at its end. DIS now enters the access term of puf_timer, so the discharge gets the same non-overlap as an access. The word lines still rose with DIS through the decoder, about 0.1 ns before precharge was off; see "VDDA swings at the first controller edge" for that fix.

## Timer and decoder leakage over budget (open)
The decoder and timer draw 629 nA at ff_hot against 350 nA for them and the input buffers together. The lv PMOS leaks about 9.4 nA/um at ff_hot, so each stdcell output held low costs about 10 nA, and the long NMOS inside the delay cells leak more. Moving the DIS term of DT and DC into the write drivers and using fewer delay cells are the next steps.

## Timer edges slower than planned (open)
A single NOR2 driver gave 450 to 870 ps edges at tt. Drivers in parallel bring this to 250 to 276 ps at tt and 385 ps at ss_cold, still over the 100 to 200 ps target. Stronger drivers would add leakage, which is already over budget.

## Header off-state leakage
With the header off and the clamp on, the header draws 112 nA at ff_hot, about 45 nA through the switch and the rest in the clamp logic. No row of the specification covers the off state. The on state, which is the standby case, draws 45 nA against 50 nA.

## Block benches at ss_cold found no operating point
With the supply at full value at t = 0, the timer and standby block benches stopped at ss_cold with a failed operating point. Their supply and ACLK now ramp from 0 V over 1 ns.

## Faults in the bench measurements
The tests of the measurement code (tests/measure) found three faults, now mended:
- a differential v(a,b) in a find measure, which ngspice 45 rejects, voided every read run;
- the expected read value of the checkerboard was inverted, so a correct macro printed 32 read errors;
- a node that never fell below 50 mV made its crossing measure fail and voided the sequence run, where it must be reported as stuck.
They also found repeated time points in the read stimulus, which dipped RD and WR between back-to-back accesses, and a write-back probe taken while a read word line was up. Both are mended.

## A stopped run printed a passing response
The response deck printed stream_errors = 0 after its transient had stopped in a ramp: each measure of
the missing part failed, kept no value, and the sum stayed at its start. The sign-off command voided
those runs on the ngspice error, so no row took the figure, but the deck claimed it. Every macro deck
now compares the last time point with the end of its transient and quits with no figure when the run
ended early, and the measurement cases response_stopped and tempdrift_stopped pause a stand-in run to
keep it so.

## Co-simulation ran past 12 minutes
A use at tt took more than 12 minutes of CPU. With any XSPICE device in the circuit ngspice cuts trtol
from 7 to 1 for the whole circuit, and with the tran step of 1 ns every idle half-cycle took about a
dozen steps. The co-simulation decks set xtrtol (the trtol that ngspice keeps with a bridge present)
and take a 5 ns tran step. What a whole use costs under the options that carry it is in the entry
"A use does not fit 12 minutes". The read deck no longer ramps the rail and takes about 70 s of CPU
a run at ss_cold.

## The lv sleep switch could not give both the drop and the leakage
The lost first cut used a 60/0.3 um lv PMOS (about 78 ohm at ss_cold), which gave a VDDP drop of 6 to
11% in a read against 5%. At that width it leaks 85 nA at ff_hot once VDDP has collapsed, against 60 nA,
and a wider one leaks more in proportion. The thick-oxide PMOS of the kit leaks
0.055 nA/um at ff_hot, 25 times less, for 5.6 times the resistance. puf_sleep now uses an 800/0.45 um
hv PMOS: 29 nA at ff_hot and a VDDP drop of 3.8 to 3.9% in the read at ss_cold, where 400 um gave 5.3%.

## The decoupling capacitor leaked in a use
The first capacitor on VDDP was a 20/10 um lv NMOS, whose thin gate oxide leaks about 0.9 uA at ff_hot
whenever VDDP is up. It is now an hv NMOS of the same size, with no measurable gate current. It holds
less charge, so the read drop went from 3.4 to 3.8%.

## The hold operating point lost every cell
An operating point of the macro in the hold, with the cell states and the floating rails as nodesets,
failed its first Newton solve at every corner and went through dynamic gmin stepping, which ended with
q = qb in all 256 cells. per_hold_op therefore sets the states by .ic and runs a 20 ms transient whose
steps grow to 0.4 ms. That is long enough for VSSA at the cold corners, and every cell keeps its state.

## The footer needs its diode at the cold corners
Without the diode clamp VSSA at ss_cold rose past 0.55 V and was still rising after 20 ms, which leaves
less than 0.6 V across the cells. With the 0.35/0.13 um diode it settles at 0.25 to 0.29 V, so VDDA - VSSA
is 0.79 V or more. At ff_hot VSSA is 0.23 to 0.27 V, and at 0.25 V the switch and the diode sink about
200 nA each.

## The bit lines follow VDDP down in the hold (open)
Precharge is clamped on in the hold, but it sits on VDDP, which collapses to about 18 mV, and the bit
lines settle near 46 mV. The high-side access device of every cell then has nearly the whole of VDDA
across it at zero gate voltage. One cell at ff_hot with its bit lines at 17 mV draws 2.81 nA from VDDA, 1.26 nA of it into the bit
lines, against 1.97 nA with the bit lines at VDD. The 256 cells draw 595 to 666 nA against a budget of 360 nA. The macro
still meets the limit (0.82 and 0.84 uA), but with less margin than planned. Moving precharge to VDD
would keep the bit lines up, but with VDDP off it would put VDD on the gates of the 32 sense amplifier
inputs over channels near 0 V. That is 25.6 um2 of lv gate, about 240 nA at the 9.5 nA/um2 measured at
ff_hot, so it saves little unless those inputs change too. The pull-up at 0.20 um would save about a quarter of the cell current, but the drift study found
that it worsens the drift rows, so the cell stays as it is.

## Gate leakage of the header's pull-down stack (open)
HDR_ON is high in the hold, so the always-on buffer holds VDD on the header's five 0.15/10 um pull-down
gates, 7.5 um2 of thin oxide with their channels at 0 V. They draw about 70 nA at ff_hot. Together with the
buffers themselves and the header's clamp logic, that part comes to 136 nA against 80 nA. An hv stack in
the header would remove most of it.

## A standby deck printed no lost node while it could not read the nodes
The first standby deck built the cell names with a quoted string, so each of its 512 node reads failed
and the count stayed at its start of 0, which it printed. The sign-off command voided the run on the
ngspice errors, but the deck claimed full retention. The names are now built as in the read deck, and the
case standby_nodes_lost checks a stand-in with three nodes on the wrong side.

## The header leaves its switch half on when hot
At ss and 110 C the header's current-limited pull-down still holds the switch gate at 0.39 V 1.4 us
after HDR_ON, so a row's read current pulls VDDA 33 mV down against the 20 mV target (crossings run,
doc/runs.md). A wider switch alone gave 27 mV. A gate finish (a 0.5 um NMOS that pulls the gate fully
down once an AND3 with two stacked inputs on VDDA sees the rail high) with a 40 um switch gave 16 mV,
and one long pull-down in place of five also ramped VDDA in 30 to 35 ns and halved the drift at tt.
Neither is kept: with the finish, the power-up deck stopped in ngspice on three of ten runs (tt and both
ss_cold samples) and gave 0.590 at fs_hot, and with the single pull-down one of ten (ss_cold) with the
finish and two of ten (ss_cold, sf_cold) without it, where the landed header runs all ten through. The
fast ramp also deepened the VDDA dip at its start to 97 to 145 mV. The header stays as it landed, and
header_drop stands in signoff/pending for the two hot crossings.

## A second try of a stopped ramp carries no value
A ramp that stopped with 'timestep too small' ran through when the deck ran it once more at trtol 1,
but the sign-off command voids every run whose log holds an ngspice error, which is right, because
the figure must come from a run that the simulator completed as written. The retry was removed; the
stops stay in signoff/pending with the runs that had them.

## The extracted core stops where the schematic ran
With the extracted core in place of the schematic, the power-up deck stopped in both ss_cold ramps at
trtol 3, as the core's own power-up bench had, and the read deck's operating point at ss_cold found a
singular matrix at a storage node. The power-up deck now holds only the header, footer, sleep switch and
core, as the architecture's bench table says, and runs at trtol 1; all ten runs go through. The read
deck carries rshunt 1e12, whose 1 pA a volt is nothing against a read. The temperature deck still stops
in its cold ramps at trtol 3 (and at chgtol 1e-16 with trtol 3 or 7), and at trtol 1 its five ramps
would not fit 12 minutes, so the drift rows have few values on the extracted core (doc/runs.md).

## LVS rejected the estimated wiring
The first LVS of the drawn core failed on the schematic's ideal capacitors: the 0.2 fF storage-node
wires inside puf_bitcell and every capacitor of puf_core_wires. Both estimates are replaced by the
extraction, so they were removed from the schematic, and LVS matches 2,080 devices and 71 ports.

## The reset deck stopped as the array collapsed
The first reset-under-hold deck ran at KLU alone, as the standby deck does, and stopped with 'timestep
too small' at tt sample 2 and at ss_cold about 2 ns after SLEEP fell, when VDDP returns and the cells
empty at once. With chgtol 1e-18 and trtol 3 every run goes through (doc/runs.md, Reset under the hold).

## The bit lines charged the storage nodes before the ramp
With the cell of 1.50/0.13 um pull-downs, the power-up deck started from the idle operating point and
followed the controller of the time: SLEEP fell 8 cycles before HDR_ON, so precharge held every bit
line at VDD for 160 ns while the rail was still clamped. At ff_hot (schematic, seed 1) the access
devices' leakage charged the storage nodes to 38 mV, with a mean |q - qb| of 5.1 mV set by NMOS mismatch,
when HDR_ON rose; at ss_cold the nodes stayed under 0.1 mV. A split that grows with temperature feeds
the drift. The rail now ramps with the periphery asleep (VDDP off, word lines, WEN and SAE clamped), and
SLEEP falls 87 cycles after HDR_ON, WAKE_CYCLES and one cycle before the first access. The footer had
followed SLEEP, so it gets its own control, HOLD_EN, high only in the hold. The same deck then gave
0.71 mV and 0.12 mV at ff_hot.

## VDDP floats high after SLEEP rises (open)
The sleep switch opens VDDP but nothing discharges it, and precharge, clamped on in sleep, keeps the bit
lines with it. In a block run of the controller's real timing (schematic, no mismatch), VDDP and the bit
lines were still at 1.26 V 250 ns after SLEEP rose at tt and ff_hot, and at ss_cold VDDP still sat at
1.13 V 2 us later. A ramp that follows a discharge closely, as the second power-up of the sequence bench
does, therefore starts from storage nodes that the access devices charge at hot corners: in the macro
with its timer and decoder (schematic, seed 1), a ramp one cycle after the discharge started with the
nodes up to 54 mV and a mean |q - qb| of 8.4 mV at ff_hot.

A second design was built on a branch and not merged: precharge off whenever SLEEP is high (PCH_N a
NAND of the quiet signal and a ready signal from the timer's own always-on inverter of SLEEP, because
the 800 um switch's buffered SLEEP rose 3 ns too late), SLEEP raised on the edge where DIS falls, and WEN
held one delay after DIS so the drivers hold the bit lines while the word lines fall. The controller
testbench (27 cases), co-simulation and per_timer passed. It did not give a quiet start: the floating
bit lines went to about -100 mV as WEN fell and VDDP collapsed (-190 mV after 2 us at ss_cold), the idle
levels of DT and DC biased q - qb by +2 mV at ff_hot for a ramp one cycle after the discharge, the
largest node reached 93 mV there, and one ss_cold ramp 2 us after the discharge stopped in ngspice. The
bit lines would need the drivers held on through sleep, which the WEN clamp forbids.

A waveform of discharge_ramp at tt (sample 1, 25 C, extracted core) adds the bit lines' part. The
drivers let go as the word lines fall, so BL0 went to -0.18 V at 171 ns, precharge then took it to 1.2 V
within 1 ns, and after SLEEP and HDR_ON rose the bit lines fell with VDDP from 1.2 V to 0.45 V while the
cells resolved (195 to 210 ns). So after a discharge a bit line moves while the cells resolve, which
the ramp from idle, with its bit lines at rest near 0 V, never shows. With the parked word lines, VDDP and the bit lines
float up to 1.25 V through the ramp on the first idle edge, but fall from 1.02 to 0.39 V through the
ramp after a wake and a second discharge (doc/runs.md). The sense latches' data sets which way they go,
as "The second power-up follows the sense latches" describes.

## Word lines kick the storage nodes below VSS
At the end of a discharge the word lines fall in about 80 ps. In the macro (schematic, seed 1) the
drivers let go of the bit lines before the word lines were down, so the floating bit lines carried the
kick, and the storage nodes went to -177 mV at ss_cold and -231 mV at ff_hot. At ss_cold nothing
conducts at a node below VSS, so a ramp 2 us later still started with the nodes at -175 mV (mean split
0.9 mV). The access device sets most of it: on one column with the bit lines held at 0 V by ideal
sources the kick was -63 mV at ff_hot and -77 mV at ss_cold, and a ten times slower word-line fall
(1.5 ns) left -36 and -55 mV. Holding WEN one delay after DIS, so the drivers hold the bit lines while
the word lines fall, brought it to -111 to -143 mV on the unmerged branch above. The power-up benches
start from the idle operating point, where the nodes have long recovered, so they do not see it.

The discharge_ramp bench now shows what the kick does to the response (doc/runs.md). A study on bare
cells says what a mend needs. We ramped 256 bare cells (seed 1, ideal 15 ns rail ramp through 10 ohm,
bit lines held at 0 V through 2 kohm) after a word line that fell linearly from 1.2 V, and against
the same cells ramped from rest with every node at 0 V:
- A fall of 0.1 ns with the ramp 20 ns later left the nodes near -186 mV at tt and 25 C. Against 25 C,
  27 cells changed at 110 C and 9 at -40 C (7 and 4 from rest); at fs 20 and 23 (9 and 3).
- A fall of 20 ns left -38 to -45 mV and a mean |q - qb| of 1.7 to 1.8 mV. Its drift was that of the
  ramps from rest (tt 7 and 6, ff 8 and 5, fs 8 and 6 cells).
- No slope removes the dependence on the time to the ramp. On 64 cells at tt, a ramp 3 us after the
  fall differed from one 20 ns after it in 4, 7 and 3 cells at -40, 25 and 110 C for the fast fall, and
  in 0 to 2 cells for falls of 20 ns, 200 ns and 1 us. The mean split stayed near 1.1 mV whatever the
  slope, so it comes from the access device's threshold mismatch acting through its overlap
  capacitance, and the nodes then drift back only by leakage.

So the cells ramp from the same state only if every ramp follows the word-line fall after the same
time, and a slow fall alone was not enough. A second study on the same 256 bare cells, at tt, fs and ff
and at -40, 25 and 110 C, compared fall shapes:
- Linear falls of 2 and 5 ns and an exponential fall with a 4 ns time constant drifted like the ramps
  from rest against their own 25 C ramps (3 to 10 cells), but at 25 C they differed from the ramp from
  rest in 12 to 20 cells, with mean splits of 1.2 to 3.4 mV.
- A fall with a 10 ns time constant that stopped at a floor, stayed there and stepped to 0 V in 0.1 ns
  40 ns after it began did better than any slope. With the floor at 0.45 V it gave 2 to 7 cells against
  its own 25 C ramp, 1 to 7 cells against the ramp from rest at 25 C and mean splits of 0.37 to 0.76
  mV. With the floor at 0.35 V the cold ramps got worse (15 and 19 cells at tt and -40 C).
So the word line must pause near the access threshold, where the access device still ties the node to
the held bit line but carries almost no channel charge, and the rest of the fall may be fast.

The mend follows that. The decoder's 16 drivers sit on a rail of their own, which WL_PARK opens for the
last two cycles of every discharge, and a diode-connected NMOS lets the rail down to about one
threshold, so the parked level tracks the access devices over corner and temperature. DIS then
deselects the rows from there. The controller starts a ramp only on the first idle edge after a
discharge and sends a later PWRUP through a wake and a fresh discharge, so every ramp follows the step
by the same cycle. The timer is unchanged: the word lines are already below the access threshold when
DIS falls, and it lets the drivers go one delay after them as before. On 16 by 16 bare cells with the
new decoder (seed 1, five process corners, -40 to 110 C) the word lines parked at 0.26 to 0.48 V, and
the ramp after the discharge differed from the ramp from rest at the same temperature in 0 to 4 cells.
On the macro with the extracted core (discharge_ramp, five corners, both samples, doc/runs.md) the
cells start 4 to 15 mV below VSS with mean splits of 0.22 to 0.44 mV, the worst comparison against 25 C
is 0.8 to 7.8%, and the ramp after a wake and a fresh discharge 3 us later changes no cell. A ramp from
a long idle now comes 72 cycles (1.44 us) later than before.

## The old footer with the new cell
With the 0.30 um access device a row draws about twice the read current, and the 120 um lv footer left
VSSA at 12.3 mV at ff_hot against 10 mV. The same switch leaked hundreds of nA at ff_hot with 0.5 V across
it in the hold, which held VSSA near 0.5 V whatever the clamp did. The switch is now a thick-oxide
1200/0.45 um NMOS (3.6 to 5.2 ohm, VSSA 4.6 to 8.2 mV at a row's read current), and the hold clamp a
long-channel diode (0.15/10 and 0.15/5 um in series), whose current moves about threefold from -40 to
110 C while the array's moves by four decades. VSSA now sits near 0.22 V cold and 0.64 V at ff_hot.

## Hold decks probed the extraction's names only
The standby, per_standby and hold-point decks named the storage nodes as the extracted core labels them
(xr0c0_q), so they could not run on the schematic (ngspice stopped at the .ic lines). They now take a
parameter `extracted`, 1 by default as CI runs them, with the schematic's names (xr0c0.q) at 0.

## Stale sizes in the noise deck
benches/noise.sp builds its half cell from its own devices, and still held the first cut's sizes after
the cell changed, so it printed the first cut's figures. It now carries the new sizes and says that it
must follow puf_bitcell.

## Dummy ring sides floating in the drawn core
The plates of the side columns of the dummy ring stopped at the 0.7 um gap to the corner cells, so only
the top and bottom ring rows reached the VSS tap rows, and the extraction showed one floating net of
about 8.7 fF. The first drawn core was laid out the same way (read in its script, not extracted). A
Metal1 bar on each side now joins the plates to the tap rows, and all 544 dummy devices extract on VSS.

## Edge columns and edge rows unbalanced
The bit lines of columns 0 and 15 had no neighbouring column's bit line beside them and carried about
0.83 fF less than their partners (9.55 against 10.39 fF in the first extraction of the new cell), and q
in the top and bottom rows carried 26 aF less than qb. A VSS copy of the neighbour's metal now stands
beside the edge columns and rows, and the edge columns match the inner ones within 0.006 fF. Every BL
still carries 0.040 fF more than its BLB, because mirrored rows give BL one more contact edge than BLB.

## Listed misses of the controller testbench never matched
tools/check_testbench.tcl took a failed case's name with its colon (FAIL name: reason), so a case in
tests/known_misses.txt could never match its FAIL line. The name now ends at the colon.

## The first fast headers
The header forms that led to the present one failed in these ways (doc/runs.md, Header forms):
- A 0.5 um rail clamp carried the ramp current during the dead time and let VDDA sit at -23 mV. The
  clamp is now 1.5 um.
- The gate edges of the short pull-downs drove the sense node ON to -0.58 V. A long weak device now
  sits between ON and those devices.
- At ss the clamp came back on while the switch gate was still 233 mV below VDD, so clamp and switch
  conducted together. The clamp's driver now rises slowly (0.15/6 um PMOS).
- Emptying VDDA through the ramp capacitor pulled the gate 208 to 276 mV below VDD after HDR_ON fell.
  A 1.5/0.2 um pull-up with the slow clamp driver holds the sag to 103 mV.
- per_header_ramp timed the clamp against the gate's last rise, which after the sag gave -5 to -10 ns.
  It now times the gate's first rise (+4.8 to +13.3 ns).
- A current-limited ramp cannot fit 12 to 20 ns at every crossing: every MOS current source tried moved
  by 2.2 to 5 times between ss_hot and ff_cold, against the window's 1.67 (open, listed in
  signoff/pending).

## The controller's counter could wrap
The 8-bit count of the ramp, the wake-up and the discharge would wrap for parameters of 256 or more, and
with WAIT_RAMP below WAKE_CYCLES + 2 SLEEP would stay high at the first access. Elaboration now fails
unless WAKE_CYCLES + 2 <= WAIT_RAMP <= 255 and 1 <= DIS_CYCLES <= 255.

## ROW stayed high through the hold
The controller left ROW at 15 when it entered the hold, so four inputs into the sleeping periphery sat
at VDD for the whole hold, while the standby and hold-point benches drove them low. It was found when
the controller's mapped netlist was checked in the hold state. ROW now returns to 0 with DONE, and the
benches' pins match the controller again.

## The controller's first clock tree broke the fanout limit
With CTS_BUF_DISTANCE at 100 or 200 um the flow's root clock buffer drove 16 loads against the kit's
fanout limit of 8. A distance of 50 um splits the root. OpenROAD's own count of fanout violations also
stopped with signal 11 in a session with one corner loaded, so the flow script lists and counts the
violators itself.

## Icarus miscounted an XOR of two rows
In Icarus, $countones of the XOR of two elements of unpacked arrays of 16-bit rows gave counts that did
not match the bits, so the controller testbench's check that two power-ups of the stand-in differ in
more than 50 bits could pass on equal patterns. The model's testbench and that check now count the
differing bits one at a time.

## The model's linear sum misses cells near zero (open)
The model's offset is a linear sum of 24 per-parameter sensitivities from one bare cell, and at tt it
matched the transistor ramp on 242 and 247 of 256 cells against the 244 that model_agreement needs.
The misses sit within about 6 mV of zero, against an offset spread of about 24 mV. Two effects that a
linear sum of one bare cell's sensitivities leaves out were found: the access devices act far from
linearly at the size of their draws, and in the extracted core each cell couples to its neighbours.
The attempts are in doc/runs.md (Attempts at model_agreement).

## The flow test's dump case was never committed
tests/flow/run.tcl read a hand-written value change dump from tests/cases/flow, but the file ended in
.vcd, which the project ignores as a waveform, so it lived only in the working tree where it was
written and a clean clone failed test-flow. The case is now plain text (hold_dump_known.txt) and
committed.

## The read deck drove the timer without the ACLK input buffer
benches/read.sp fed ACLK straight into puf_timer, while puf_macro passes it through an sg13g2_buf_2 on
VDDP, so a figure taken from ACLK at the deck's pin would have missed that stage. The deck now has the
buffer. access_ns at ss_cold sample 1 moved from 3.1844 to 3.1848 ns, and ACLK-to-Q gained 93 ps.

## A whole sign-off run over CI's 120 minutes
The run of 2c6fe84 took 123.6 minutes. The sign-off starts runs in the order of the locked rows and only
then the project's own, so the ten discharge_ramp runs, about 21 minutes each, came last on eight slots
and the last two ran alone for 20 minutes. Listing the rows first in an include did not move them. The
sign-off now runs with ten slots and the deck dropped its -40 C ramp (doc/cpu.md). The landing of
fda5674 then passed in 117.7 minutes.

## Thirteen slots timed out crossing and core runs
To win back CI time, puf_core was started beside crossings with three slots of its own, beside
crossings' ten. On a clean clone of c29d15f, crossings' tempdrift runs at ss_hot passed their
15-minute limit (14.8 minutes of wall time; 11 to 14 at the other crossings) and two core_powerup runs
at ss_cold passed 12, so both configurations failed and the run was stopped. The two now share ten
slots (two and eight) and crossings' tempdrift limit is 20 minutes. The run of 0a1fe86 passed in 104.5
minutes (doc/cpu.md).

## The landing of 98f6977 failed with limits too close to the measured minutes
CI failed on 98f6977 with exit 2 after 6,527 seconds. The part of its output that `issues ci` shows ends
with humvert's SIGNOFF OPEN and make's error from the signoff target, so crossings or puf_core must have
returned FAIL; which one, and on which run, is not in that part. The clean-clone run of 652f794 on this
machine, read from the times of its run folders, had limits with little room: core_powerup at ss_cold
took 10.2 and 11.3 of its 12 minutes beside crossings, the model at tt 10.8 and 11.0 of 12, and humvert's
tempdrift at ss_cold 13.1 and 13.2 of 15. A run on a slightly slower machine times out, which fails its
configuration. The most likely cause is core_powerup at ss_cold; it is not confirmed. The limits are now
20 minutes for core_powerup and the model and 22 for humvert's tempdrift (doc/cpu.md). The hold rows now
take their figures from the model bench's run of the same 20 ms hold deck, so the ten per_hold_op runs,
about 5 minutes each under load, are no longer simulated twice.

## The sequence deck's energy started inside the reset's discharge
After the word-line park (c29d15f), benches/sequence.sp raises PWRUP at 1.0 us, inside the discharge
that the reset starts, but still integrated the supply's charge from PWRUP's rise, so the energy of
that discharge would have counted as part of the sequence. The integral now starts at HDR_ON's first
rise after PWRUP, the start of the first ramp. The measure test's typical case has a 1 mA pulse between
PWRUP and that rise; the old deck gives 540.6 pJ on it against 180. No sequence run reaches this measure
within its limit, so no transistor figure changed.

## The discharge_ramp deck had no ramp at -40 C after the mend
To save CI time the deck had dropped its ramp at -40 C before the word-line park was built, and the
mend was then judged at 110 C only: no ramp at -40 C after a discharge was run on the macro with the
parked word lines, by hand or in sign-off. The deck now has two run sets, picked by its parameter late.
Set 0 ramps on the first idle edge after the discharge at 25, 110 and -40 C and from idle at 25 C, and
discharge_ramp_drift takes the worst of the four comparisons against 25 C. Set 1 ramps on the first
idle edge and 3 us later at 25 C for discharge_ramp_repeat. No run holds all six ramps, so each stays
under the plan's 30 minutes.

## The hold deck's steps never grew
benches/blocks/hold_op.inc said that its 20 ms transient takes steps that grow to 0.4 ms, but it gave no
maximum step, and ngspice then caps the step at the 10 us print step: 2,008 time points and about 5
minutes a run under load, twice in every sign-off run (per_hold_op and the model). The transient now
gives 0.4 ms as its maximum step and takes 63 to 66 points, with the same hold voltages to 0.1 mV at tt
(doc/runs.md, "The hold's step").

## The run-set vectors of discharge_ramp began as 0, 1, 2, 3
The first cut of the two run sets made its kind and pair lists with vector(n) and set only the entries
that were not 0. ngspice's vector(n) holds 0 to n-1, not zeros, so the ramp meant to be from idle ran as
another kind and a one-pair list was a scalar that could not be indexed. The measure test's stand-in
caught both (same_25_bits of 155 to 159 and an indexing error) before any transistor run; every entry is
now set.

## The second power-up follows the sense latches (open)
A case filed against the macro (extracted core, the other blocks as schematics, kit mismatch on, one
sample, ff_hot, controls from sg13g2_buf_2 drivers at 50 MHz, each Q driving an sg13g2_buf_1) compared
two legal uses with the array holding the inverse of its power-up state. In one, PWRUP falls during the
shift-out after the read of a row and is high again before the discharge ends, so the controller
discharges with the periphery awake and every sense latch still holds its bit of that row. In the other,
PWRUP stays low for a few microseconds and the ramp follows a wake and a fresh discharge. The two
power-up states differed in more cells than second_powerup allows. The case also reports that the cell
nodes started the two ramps identical and parted in the first nanoseconds of the ramp, and that a
tighter tolerance or a smaller time step changed no cell. We have not rerun it.

Cause: SLEEP rises on the ramp edge, and puf_sleep then clamps every Q to VSS while VDDP floats. Each
sense latch that holds a 1 drives its Q against the clamp from VDDP (read in circuits/puf_sa.sp and
circuits/puf_sleep.sp: the latch's PMOS sit on VDDP and the Q clamp is a 0.15/0.13 um NMOS on SLEEP).
VDDP falls in the first nanoseconds of the ramp by an amount that depends on how many latches hold a 1,
and rises when none does, and the bit lines follow it through the precharge that is clamped on. They
couple into the cells while they resolve, so a few marginal cells at ff_hot follow the latches. The
latches hold the last row read when PWRUP ends a use with the periphery awake, and come up in whatever
state they reach after a reset or a wake.

discharge_ramp did not show it: the case reports that the two ramps it compares start with the latches
in the same state (the latch outputs of its runs were not read here), and the sequence deck gives no
value. No fix is built yet: second_powerup is written as failing in signoff/pending, and
vddp_float_after_sleep carries the cause.
