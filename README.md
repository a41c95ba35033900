# Humvert

Humvert is a 256-bit SRAM PUF macro on IHP SG13G2 with anti-aging inverse write-back. Sixteen rows of
sixteen symmetric 6T cells power up from a switched array rail, and the state that mismatch gives them
is the response. After every power-up the controller writes the bitwise inverse of that state back into
the same cells and verifies it, so that while the macro stays powered NBTI ages the PMOS that lost at
power-up, and the threshold gap that decides power-up widens with time instead of closing. The response
leaves the macro only through its serial port. The macro is the key-store root of a crystal-free
IEEE 802.15.4 SoC; helper data and error correction sit above it.

Storing the inverse of the power-up value to counter NBTI follows "Countering the Effects of Silicon
Aging on SRAM PUFs" (R. Maes, V. van der Leest), Section II. The macro inverts the state of each
power-up itself, with no error correction, which that paper's Section III lists as partial-correction
anti-aging with none of the errors corrected.

Everything right of the controller is transistors on sg13_lv devices and sg13g2_stdcell cells. The
controller is synthesisable SystemVerilog and runs beside ngspice through d_cosim with Icarus.

```
 VDD ─┬───────────────────────────────────────────────────────────────────┐
      │  ┌────────────┐  VDDA (switched array rail)                        │
      ├──│ puf_header │──────────────────────────────┐                     │
      │  └─────▲──────┘                              ▼                     │
      │        │ HDR_ON                      ┌──────────────────────┐      │
      │  ┌─────┴─────┐ SLEEP ┌───────────┐   │ puf_core (drawn)     │      │
 CLK ─┤  │ puf_ctrl  │──────▶│ puf_sleep │   │  16x16 puf_bitcell   │      │
 RST_N┤  │ (RTL)     │       └─────┬─────┘   │  puf_precharge x16   │      │
 PWRUP┤  │           │  VDDP, clamps│        │  puf_wdrv x16        │      │
 TM ──┤  │           │ ROW RD WR ┌───▼────────┐ WL[15:0] puf_sa x16  │      │
 SCAN_IN │           │──latch───▶│ puf_rowdec │─────────▶│           │      │
      │  │           │ ACLK DIS  ├────────────┤ PCH_N WEN│           │      │
      │  │           │──────────▶│ puf_timer  │─────────▶│           │      │
      │  │           │ D[15:0]   └────────────┘ SAE DT DC│           │      │
      │  │           │◀─────────────────────────────────── Q[15:0]   │      │
      │  └─────┬─────┘                              └───────┬────────┘      │
      │        │ HOLD_EN                            VSSA ┌──▼────────┐      │
      │        └────────────────────────────────────────▶│ puf_footer│── VSS│
      │    SCAN_OUT SCAN_VALID DONE FAIL                 └───────────┘      │
```

The rail ramps in 12.5 to 18 ns while the periphery is still asleep, with the word lines clamped low,
and the periphery wakes before the first access. VDDP floats through the ramp, and the bit lines with
it, by an amount set by the sense latches' data (second_powerup below). In the hold the header stays on,
puf_footer lets VSSA rise (about 0.22 V cold, 0.64 V at ff_hot) under HOLD_EN, and puf_sleep switches
the periphery's rail VDDP off with the word lines, WEN and SAE clamped low and precharge clamped on.
SLEEP, HDR_ON and HOLD_EN are buffered on VDD. For the last two cycles of every discharge, WL_PARK
lets the decoder's own driver rail down to about one threshold, so the word lines settle there before
DIS drops them to VSS, and the controller starts a ramp only on the first idle edge after a discharge.
The cells therefore start every ramp from the same state, a few mV below VSS.

## Results

Figures of the whole sign-off run of `bash .ci/run` on a clean clone of 87303b8, 2026-12-25: exit 0 in
111.2 minutes and 772 core-minutes (doc/cpu.md), under CI's 120 minutes, with little room, and over the
plan's 75. The verdicts are SIGNOFF PASS for puf_core, SIGNOFF OPEN for crossings (16 of 17 rows met)
and SIGNOFF OPEN for humvert, with 22 of 30 rows met and 2 of its 3 planted faults caught. Every
figure of the runs by hand (doc/runs.md) came out the same, and the other rows gave the figures of the
run of 0a1fe86 before it; the hold rows now come from the model bench's run of the hold deck. The bitcell is pull-up 0.15/0.13 um, pull-down 1.50/0.13 um and access
0.30/0.13 um. The macro benches run on the extracted core (puf_core drawn by layout/puf_core.py,
capacitance extracted by the sign-off command) with every other block as a schematic; the sign-off
command's table calls these rows "met on the schematic", while the netlists it writes for them hold the
extracted core (read in the run folders' cells.spice). The model rows come from the real-number model,
fed by the extracted core's draws and one bare cell's sensitivities.

| row | limit | value | where | source | status |
|---|---|---|---|---|---|
| powerup_hw, Hamming weight of the power-up state | 0.40 to 0.60 | 0.469 to 0.566 | all five corners, both samples | extracted core | met |
| core_powerup_hw, the drawn core alone on a ramped rail | 0.40 to 0.60 | 0.477 to 0.555 | tt, ss_cold, ff_hot, both samples | extracted core, signoff/puf_core.toml | met |
| drift_cold, -40 C against 25 C | at most 8% | 0.8 to 3.9% | all five corners, both samples | extracted core, ramp from the idle state | met |
| drift_hot, 110 C against 25 C | at most 8% | 0.8 to 5.1% | all five corners, both samples | extracted core, ramp from the idle state | met |
| drift_any, any temperature against 25 C | at most 8% | 2.0 to 7.4% on nine runs, 8.6% at ff_hot sample 2 | all five corners, both samples | extracted core, ramp from the idle state | not met, open with three recorded attempts |
| drift_any_stretch (stretch) | at most 4% | 2.0 to 8.6%, seven runs over | as above | extracted core | stretch, unmet |
| read_access | at most 4 ns | 3.12 and 3.18 ns | ss_cold, both samples | extracted core | met |
| standby_current | at most 1 uA | 0.692 and 0.692 uA, no storage node lost | ff_hot, both samples | extracted core | met |
| noise_unstable (stretch, estimate from .noise) | at most 5% | 8.7 to 11.7% | all five corners | .noise estimate of one cell | stretch, unmet |
| function_typical, serial response errors | 0 | no value: both runs reach the bench's 3 minutes; 0 and 0 on the schematic before the hold, run by hand in 82 CPU-minutes each | tt, both samples | | open |
| function_corners, readback_errors, discharge_nodes | 0, 0, 50 mV | no value: seven sequence runs stop with "timestep too small" at 1.56 us, in their first use, and the other three end without a value (ff_hot sample 1, ss_cold) | all five corners | | open |
| second_powerup, bits between two power-ups | at most 2 | failing: the built macro misses it at ff_hot (a filed case on one mismatch sample, not rerun here) when the sense latches hold different data as the two ramps start (a use that PWRUP ends during the shift-out against one that ends from the hold), because SLEEP clamps every Q low against the latches while VDDP floats, and VDDP and the bit lines fall through the ramp by an amount that depends on the latched data; no value from the sequence deck; a ramp after a wake and a fresh discharge repeats the ramp after the first discharge when the sense latches hold the same data at both ramps (discharge_ramp_repeat below) | all five corners | macro with the extracted core | failing |
| sequence_energy | at most 350 pJ | no value | tt | | open |
| model_agreement | at least 95% | 94.53% (242 of 256) and 96.48% | tt, both samples | model against a ramp of the extracted core alone on a 20 ns source ramp | not met, open with ten recorded attempts |
| aging_writeback_low, mid, high (change of intra-distance in ten years with write-back) | at most 0 | -0.24 to -0.03, -1.42 to -0.17, -4.86 to -0.66 points | all five corners, both samples | model | met |
| aging_no_writeback_low, mid, high | at least 0.01 points | 0.03 to 0.25, 0.18 to 1.55, 0.73 to 6.96 points | all five corners, both samples | model | met |
| logic_bench, testbench failures | 0 | 0 of 30 cases | RTL | controller RTL around the model | met |
| logic_reset, unknown outputs after reset from every state | 0 | 0 in 35 trials over 12 states | RTL | Icarus | met |
| flow_violations | 0 | 0 | slow and fast | OpenROAD flow | met |
| flow_setup_slow, flow_setup_fast | at least 0 ns | 0.000 and 0.000 ns (the access-gate latch borrows; 9.36 and 9.67 ns of its borrow limit left) | slow and fast, 5% derate | OpenROAD flow, with Q at 6.0 ns | met |
| flow_hold_slow, flow_hold_fast | at least 0 ns | 0.367 and 0.096 ns | slow and fast, 5% derate | OpenROAD flow, with Q at 6.0 ns | met |

The flow rows come from the flow bench on the controller with WL_PARK (2026-12-25), with Q's max input
delay at 6.0 ns. That delay is the read deck's ACLK-to-Q at the macro's pins on the extracted core,
5.37 and 5.39 ns at ss_cold and 5.89 ns at ss, 1.08 V and 110 C (5.97 ns there with mismatch, by hand).
The paths from Q have 2.22 ns of setup slack at slow and 3.23 ns at fast (OpenSTA on the final netlist
and parasitics of the flow bench in the clean-clone run of 87303b8, with WL_PARK; 2.32 and 3.26 ns
before WL_PARK).

The drift rows run the ramp from the idle state. The controller starts every ramp one cycle after a
discharge, and discharge_ramp below holds that ramp to the same limits.

Beside standby_current, and not in it: the controller's mapped netlist on transistors draws 15.65 uA at
ff_hot in the hold with CLK stopped low (`make ctrl-hold`, DR17 of the review). It stays powered on VDD in
the hold, so a chip's hold budget must add it to the macro's 0.69 uA.

The project's own rows: the hold keeps all 256 cells at every corner and seed (hold_cells_kept) with
VDDA - VSSA of 0.68 to 0.99 V (hold_voltage, per_hold_op, 20 ms, extracted core, runs by hand of 2026-12-25;
the sign-off reads both rows from the model bench, which runs the same hold deck, and gave 0.678 to 0.987 V
in the whole run of 87303b8). The power-up deck
starts from the idle operating point and every storage node sits within 0.9 mV of VSS when the header
turns on. The controller ramps only on the first idle edge after a discharge, and the decoder parks
the word lines near one threshold for the last two cycles of every discharge (WL_PARK), so the cells
start 4 to 15 mV below VSS with a mean |q - qb| of 0.22 to 0.44 mV (discharge_ramp, macro with the
extracted core, run by hand at the five corners on both samples on 2026-12-25, doc/runs.md, "Two run
sets for discharge_ramp"). Its rows are met: discharge_ramp_drift, the worst of such a ramp at 110 C or
-40 C against one at 25 C and against the ramp from idle at 25 C, gives 1.6 to 7.8% against 8% (the
-40 C ramps alone 1.2 to 3.1%), and discharge_ramp_repeat, the ramp that a PWRUP rise 3 us into the
idle brings through a wake and a fresh discharge, gives 0 cells against 2 when the sense latches hold
the same data at both ramps (second_powerup above). The drawn core (signoff/puf_core.toml) is DRC clean and matches its schematic in LVS, and the
planted layout fault is caught by LVS. The blocks also run at six crossings of process, supply and
temperature outside the specification's corners (signoff/crossings.toml), where crossing_drift_any gives
8.2% at ff_hot_rc_slow on sample 2 against 8% and the 16 other rows are met. The planted faults of the
read path (sae_chain_twice, caught by read_access) and of the controller (scan_out_reset_dropped, caught
by logic_reset) are caught; the planted cell fault (bitcell_pull_up_width) brings model_agreement to
83.2 and 83.6% on a copy, but cannot be counted while that row misses without it.

Outside the sign-off rows, on every `make test`: the controller testbench passes 30 of 30 cases, the
controller synthesises with its one clock-gate latch, the co-simulation harness gives the controller's
cycle counts and SLEEP, HOLD_EN and WL_PARK edges (44 of 44), the measurement code of the benches passes 29 of 29
cases, and the tests of the model (68), the logic bench (27) and the flow's scripts (53) pass. Block
figures per corner, the model's figures and the plots are in doc/datasheet.md.

## Sign-off

The project is judged by `signoff`, a sign-off command that the project needs and does not contain: it
runs the benches of signoff/humvert.toml over the corners and mismatch samples of the locked limits file
and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off.
CI runs three configurations: puf_core.toml (the drawn core), crossings.toml (the blocks at the
crossings) and humvert.toml (every row of the specification). Every item that fails stands in
signoff/pending with its reason, which CI prints, so the verdict is SIGNOFF OPEN until it is empty. The
project's own open items (model, flow, planted faults, review findings) are listed there under keys
without a colon.

## Use

Two commands do all the set-up and work on a fresh machine of this kind, from the project's root:

| command | what it does |
|---|---|
| `make typical` | builds the controller, the generated netlists and the core's layout, then runs the macro with its controller on transistors at tt for both mismatch samples and prints the serial response's errors, the Hamming weight and VDDA at the first word-line rise; under the response bench's limit of 3 minutes both runs stop, and `make typical-long` runs the decks that signoff wrote again without the limit, about 80 CPU-minutes each (the recorded figures come from the same deck run by hand on the schematic before the hold, doc/runs.md) |
| `make test` | the controller testbench, the tests of the bench measurements, the model, the logic bench and the flow's scripts, a check that generated files are current, the whole sign-off run and the controller's hold current, then the open items |

`bash .ci/run` installs the Debian packages that the project uses (make, tcl, git) and runs
`make test`. Icarus Verilog, Yosys, ngspice 45, Python with KLayout's module, OpenROAD with its flow
under FLOW_HOME, the IHP SG13G2 kit and `signoff` are part of the machine's image. `make plots` also
needs Python's matplotlib, which CI does not use. Every package named here is served.

Other targets:

| target | what it does |
|---|---|
| `make flow` | the kit's stock OpenROAD flow on the controller, with its timing, power and DRC at slow and fast |
| `make ctrl-hold` | the flow's mapped controller on transistors at ff_hot in the hold, and its supply current |
| `make plots` | the datasheet's plots in doc/ from the run folders of the last `make signoff`, and the layout's picture |
| `make layout` | writes build/layout/puf_core.gds |
| `make reset-hold` | a reset in the hold followed by a power-up, on transistors |
| `make reset-under-hold` | a reset from the hold, the discharge and VDDP's return, on transistors |
| `make test-ctrl`, `test-model`, `test-logic`, `test-flow`, `test-measure` | the testbench and the scripts' own tests, one set each |
| `make generated` | writes the generated netlists |

## Files

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; puf_core and puf_macro are generated by tools/gen_netlists.tcl |
| rtl/ | the controller, puf_ctrl.sv |
| model/ | the real-number model of the array, its testbench and the decks that feed it |
| flow/ | the controller's OpenROAD flow, its constraints and report readers, and its hold-current run |
| benches/ | the sign-off decks, written by hand, with the pin sources and controller harness of the co-simulated decks in macro_harness.inc; block benches under benches/blocks/, and the logic bench under benches/logic/ |
| signoff/ | the configuration, the exact copies of the locked limits files, and the list of open items |
| tests/ | the controller testbench, the tests of the bench measurements, the model, the logic bench and the flow's scripts, the planted faults, and their cases |
| layout/ | the drawn core in KLayout Python, and the generator of its picture doc/puf_core.png |
| doc/ | datasheet, design review, design failures, recorded runs, CPU time, the drift study and the layout note |
