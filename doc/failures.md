# Design failures

Each failure met while building the macro, with its cause and the fix. Open ones say so.

## Power-up skewed to 1 by the end of the discharge
The first whole-macro power-up at tt gave a Hamming weight of 0.875, and without mismatch every cell powered up to 1. When DIS fell, DT dropped at once (D is low outside writes) while DC stayed high and the word lines were still up. The falling DT gate coupled onto BLB and through the open access device into qb, so qb started the ramp about 130 mV below q. We now hold both data drives high from a delayed copy of DIS (discharge hold in puf_timer), so the word lines and WEN are down before either bit line is released. Without mismatch q and qb now start the ramp equal to the microvolt.

## Input latches closed through the discharge
With DIS folded into the access term of puf_timer, LE was low during the discharge and in the operating point, so the 22 input latches held and were bistable there. LE is now forced high while DIS is high, when RD, WR and D are low anyway. Precharge still follows the non-overlapped signal.

## ngspice stops while the 256 cells resolve (open)
In about half of the whole-macro power-up runs ngspice stops with "timestep too small" at the moment the array resolves (400 to 460 ns after the header turns on, VDDA near 0.45 V). It names a top-level pin as the trouble node, which is just the first unknown in its list, so every node fails together. We tried, on four failing corner and seed pairs: gear and trapezoidal integration, backward Euler, reltol 1e-4 and 1e-3, vntol 1e-4 with abstol 1e-10, gmin 1e-11 to 1e-9, rshunt 1e10 and 1e12, pivrel 1e-2 and 1e-1, KLU, itl4 100, trtol 1, bypass off, a maximum step of 0.25 ns, a stiffer or softer supply, 10 fF on every input pin, and a header with a plain capacitor, a series resistor, a single pull-down device, no clamp logic, a one-finger switch or a driven gate. Each setting carried some runs through and stopped others, at close to even odds. With an ideal VDDA ramp through 10 ohm in place of the header all four runs passed, so the failure needs the switch feeding the rail.

We also found that ngspice sets its time step only from linear capacitors: an inverter chain with device capacitance alone switched inside one 0.4 ns step. We gave each storage node its estimated 0.2 fF of Metal1 as a linear capacitor, which let two of four failing runs through. Rows whose runs still stop stand in signoff/pending with this reason.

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
WEN rose 0.10 ns before PCH_N at the start of the discharge, and a word line fell 0.17 ns after precharge returned at its end. DIS now enters the access term of puf_timer, so the discharge gets the same non-overlap as an access. A word line can still rise about 0.1 ns before precharge is off at the start of a discharge, which acts like a read.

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

## Co-simulation ran past 12 minutes
A use at tt took more than 12 minutes of CPU. With any XSPICE device in the circuit ngspice cuts trtol
from 7 to 1 for the whole circuit, and with the tran step of 1 ns every idle half-cycle took about a
dozen steps. The co-simulation decks now set xtrtol to 7, as the other benches run, and take a 5 ns
tran step, with the nodes that must be followed (bit lines, word lines, controls, sense outputs and
storage nodes) carrying their estimated wiring. How long a whole use then takes is not known yet,
because every use run since has stopped at its first rail ramp. The read deck keeps its 1 ns step for
the access time and runs past 12 minutes at ss_cold (open).
