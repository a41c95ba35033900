# Humvert datasheet

Humvert is a 256-bit SRAM PUF macro on IHP SG13G2 with anti-aging inverse write-back. This page gives
what a user of the macro needs. Every figure names the run that made it and whether it comes from the
schematic, the model or an extracted layout. The core is drawn, and the macro figures come from its
extraction with the other blocks as schematics; block figures come from the schematics.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | 50 MHz clock; must run during a use and from every fall of PWRUP until the discharge has ended (DIS_CYCLES + WAKE_CYCLES + 4 cycles); may stop once DONE is high |
| RST_N | input | asynchronous reset, active low; the macro is held in the discharge state while it is low, and completes DIS_CYCLES of discharge after its release |
| PWRUP | input | high starts a use and keeps the array powered; low discharges the array and turns it off; must stay low for at least 4 CLK cycles |
| TM | input | test mode, sampled when PWRUP rises |
| SCAN_IN | input | serial data, read in test mode only |
| SCAN_OUT | output | serial response, one bit a cycle, row 0 first, column 0 first |
| SCAN_VALID | output | high in every cycle in which SCAN_OUT carries a bit |
| DONE | output | high after the last bit until PWRUP falls (normal mode); one cycle at the end of every pass (test mode) |
| FAIL | output | set by any verify read that differs, cleared when PWRUP falls |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 110 C |

## Operation

The controller turns the header on only on the first idle edge after a discharge, one cycle after DIS
falls. If PWRUP is already high then (after a reset, or after a PWRUP low of under about 75 cycles), the
ramp starts there. A PWRUP rise later in the idle first wakes the periphery and runs a fresh discharge,
so the ramp comes WAKE_CYCLES + DIS_CYCLES = 72 cycles (1.44 us) later. The header turns on while the
periphery is still asleep: the sleep switch is off, the word lines, WEN, SAE and every Q are clamped
low, and the footer (HOLD_EN low) ties VSSA to VSS. VDDA rises from 10 to 90% in 12.5 to 18 ns while the
cells resolve. VDDP floats, with the bit lines through the precharge that is clamped on, and moves
through the ramp by an amount set by the sense latches' data (second_powerup, under "What is not
met"). SLEEP falls 87 cycles after the header turns on, so VDDP and precharge are up WAKE_CYCLES = 8
cycles before the first access, 96 cycles after the header. The controller then reads each row, writes its inverse and reads it back
(48 access cycles), and shifts the response out from the inverted copy, 17 cycles a row. DONE rises 416
cycles after the header turns on. In the hold the controller raises SLEEP and HOLD_EN with DONE: the
header stays on, VSSA rises behind the footer's long-channel diode (about 0.22 V cold and 0.64 V at
ff_hot), VDDP is switched off with the word lines, WEN and SAE clamped low and precharge clamped on, and
no transistor sees CLK, so CLK may stop.

When PWRUP falls from the hold or during the ramp, SLEEP (and HOLD_EN) fall first and the discharge
starts WAKE_CYCLES later; under RST_N both change at once. In the discharge the header turns off and its clamp holds the rail at 0 V once
the switch gate is high, while every word line is raised and both bit lines of every column are held
low for 64 cycles, so the cell nodes drain as well as the rail. For the last two cycles WL_PARK opens
the word-line drivers' own rail, and a diode-connected NMOS lets it down to about one NMOS threshold,
so the word lines settle at 0.25 to 0.47 V (per_rowdec) with the access devices barely on and the
storage nodes still tied to the held bit lines. DIS then deselects the rows, and the word lines step to
VSS from below the access threshold. The cells of the next ramp start 4 to 15 mV below VSS with a mean
|q - qb| under 0.5 mV, the same whatever the time since the discharge (discharge_ramp).

With TM high at the rise of PWRUP, write-back is off and each pass reads a row, shifts it out while
SCAN_IN is shifted in, and writes the shifted-in bits back. A tester that loops SCAN_OUT to SCAN_IN
leaves the array as it was.

The controller's access clock ACLK idles high and falls only for the second half of an access cycle.
ROW, RD, WR and D pass through latches in the macro that are open only while the word line and WEN are
down, so a controller edge that arrives early cannot open a second row.

## Timing of a use

Cycles are counted from the CLK edge at which HDR_ON rises, the first idle edge after a discharge. A
PWRUP rise that comes later in the idle reaches it after WAKE_CYCLES + DIS_CYCLES + about 3 cycles. The times are at the 50 MHz CLK and come from the
controller's RTL (puf_ctrl, WAIT_RAMP = 96, DIS_CYCLES = 64, WAKE_CYCLES = 8).

| event | cycle | time at 50 MHz |
|---|---|---|
| HDR_ON rises, the rail ramps with the periphery asleep | 0 | 0 |
| SLEEP falls, VDDP and precharge come up | 87 | 1.74 us |
| first access (read of row 0) | 96 | 1.92 us |
| write-back ends (read, write and verify of 16 rows) | 144 | 2.88 us |
| shift-out, 16 rows of 17 cycles, SCAN_VALID high for 16 of them | 144 to 415 | 2.88 to 8.32 us |
| DONE, SLEEP and HOLD_EN rise, the hold starts | 416 | 8.32 us |
| from PWRUP low in the hold: discharge starts (synchroniser, then WAKE_CYCLES) | 11 after PWRUP falls | 0.22 us |
| WL_PARK rises, the word lines settle near one threshold | 62 later | 1.24 us later |
| DIS falls, the word lines step to VSS | 64 after the discharge starts | 1.28 us later |
| idle, or the next ramp if PWRUP is high again | 1 later | 20 ns later |
| from PWRUP high later in the idle: wake, fresh discharge, then the ramp | about 75 after PWRUP rises | 1.5 us |

PWRUP must stay low for at least 4 cycles. A reset enters the discharge at once and runs DIS_CYCLES
after its release before PWRUP is honoured.

## Electrical figures

The runs are listed in doc/runs.md. Block figures come from the block benches on their schematics
(signoff sim, one bench at each corner); the power-up, read, temperature, hold and standby figures come
from the macro benches on the extracted core. The bitcell is pull-up 0.15/0.13 um, pull-down
1.50/0.13 um and access 0.30/0.13 um.

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | source |
|---|---|---|---|---|---|---|
| VDDA from 10 to 90%, ns (array as load) | 13.3 | 17.8 to 18.0 | 12.5 to 12.6 | 13.7 to 13.9 | 14.8 to 14.9 | powerup, extracted core |
| HDR_ON to VDDA at 98% of VDD, ns | 23.5 | 32.5 | 20.6 | 24.9 | 25.1 | powerup, extracted core |
| VDDA dip at the start of the ramp, mV | 8.0 | 7.8 | 8.5 | 8.2 | 8.3 | powerup, extracted core |
| largest storage node when the header turns on, mV | 0.22 | 0.12 | 0.87 | 0.03 | 0.42 | powerup, extracted core |
| inrush from VDD in the ramp, mA | 0.28 | 0.23 | 0.34 | 0.24 | 0.28 | powerup, extracted core |
| rail drop across the header at 100 uA, mV | 9.9 | 11.1 | 8.8 | 9.4 | 10.5 | per_header_ramp |
| VDDA 200 ns after HDR_ON falls, mV | under 0.04 | under 0.04 | under 0.04 | under 0.04 | under 0.04 | per_header_ramp |
| WLE to word line, ns | 0.40 | 0.61 | 0.28 | 0.44 | 0.38 | per_rowdec |
| parked word line 1 ns before DIS falls, V | 0.36 | 0.47 | 0.25 | 0.39 | 0.31 | per_rowdec |
| WL_PARK rising to the last word line at half the supply, ns | 5.9 | 12.7 | 4.7 | 8.5 | 5.2 | per_rowdec |
| word line to SAE, ns | 1.67 | 2.11 | 1.53 | 1.83 | 1.68 | per_timer |
| least precharge non-overlap, ns | 0.148 | 0.130 | 0.163 | 0.130 | 0.166 | per_timer |
| read beta | 5 | 5 | 5 | 5 | 5 | col_read |
| cell flip in a write, ns | 0.31 | 0.49 | 0.26 | 0.48 | 0.25 | col_write |
| sense amplifier resolves 100 mV, ns | 0.43 to 0.48 | 0.63 to 0.72 | 0.37 to 0.41 | 0.50 to 0.58 | 0.42 to 0.46 | col_sa_offset |
| sense amplifier offset, mV | -3.0 mean, 13.2 sigma (30 samples) | | | | | col_sa_offset |
| power-up Hamming weight (two samples) | 0.516, 0.535 | 0.512, 0.543 | 0.469, 0.535 | 0.492, 0.523 | 0.484, 0.566 | powerup, extracted core |
| cells that change from 25 C to -40 C / to 110 C / at any temperature, % (two samples) | 1.2 to 3.1 / 3.1 to 3.5 / 4.3 to 6.6 | 0.8 to 1.6 / 2.7 to 3.5 / 3.9 to 4.3 | 1.6, 3.5 / 1.2, 5.1 / 2.7, 8.6 | 1.2 to 3.9 / 0.8 to 3.9 / 2.0 to 7.0 | 2.0 to 3.9 / 3.1 to 3.5 / 5.1 to 7.4 | tempdrift at 1.2 V, extracted core, for a ramp from the idle state; the controller's ramps after a discharge are in the discharge_ramp rows below |
| read access, word line to sense output, ns (two samples) | | 3.18, 3.12 | | | | read from .ic states, extracted core |
| ACLK falling to Q at the pins, ns (two samples) | 3.75, 3.73 | 5.39, 5.37 | | | | read from .ic states, extracted core |
| VDDP drop in a read, % | | 3.4 | | | | read, extracted core |
| VSSA in the hold, V | 0.213 to 0.214 | 0.227 to 0.229 | 0.631 to 0.642 | 0.215 to 0.216 | 0.441 to 0.445 | per_hold_op, extracted core, both samples, runs of 2026-12-25 (doc/runs.md, "The hold's step") |
| VDDA - VSSA in the hold, V | 0.99 | 0.85 | 0.68 to 0.69 | 0.86 to 0.87 | 0.87 to 0.88 | per_hold_op, extracted core, both samples, runs of 2026-12-25 (doc/runs.md, "The hold's step") |
| standby current, macro holding data, uA | | | 0.692, 0.692 (two samples) | | | standby, extracted core |
| controller's own current in the hold, CLK stopped low, uA (beside the standby row, not in it) | | | 15.65 | | | make ctrl-hold, mapped netlist on transistors |
| power-up noise-unstable fraction, % (estimate from .noise) | 10.2 | 8.7 | 11.7 | 9.0 | 11.6 | noise, schematic |
| mean storage node when HDR_ON rises on the first idle edge after a discharge, mV (two samples, 25 C) | -9.2, -9.5 | -14.3, -14.6 | -4.0, -4.4 | -9.5, -9.9 | -11.2, -11.6 | discharge_ramp at 1.2 V, extracted core, runs by hand of 2026-12-25 (doc/runs.md, "Two run sets for discharge_ramp") |
| mean \|q - qb\| at that moment, mV (two samples, 25 C) | 0.22, 0.25 | 0.26, 0.29 | 0.23, 0.26 | 0.43, 0.44 | 0.23, 0.24 | discharge_ramp at 1.2 V, extracted core, runs by hand of 2026-12-25 (doc/runs.md, "Two run sets for discharge_ramp") |
| worst share of cells that differ between a ramp at 110 C or -40 C one cycle after the discharge and a ramp at 25 C, after the discharge or from idle, % (two samples) | 2.7, 4.3 | 2.0, 1.6 | 7.8, 3.9 | 3.1, 2.0 | 6.3, 5.9 | discharge_ramp at 1.2 V, extracted core, runs by hand of 2026-12-25 (doc/runs.md, "Two run sets for discharge_ramp") |
| of which -40 C one cycle after the discharge against 25 C after the discharge / from idle, % (two samples) | 2.0 / 2.3, 1.6 / 2.0 | 1.6 / 1.6, 1.2 / 1.6 | 1.2 / 1.2, 1.2 / 1.6 | 3.1 / 2.3, 1.6 / 2.0 | 1.6 / 2.7, 2.0 / 2.3 | discharge_ramp at 1.2 V, extracted core, runs by hand of 2026-12-25 (doc/runs.md, "Two run sets for discharge_ramp") |
| cells that differ at 25 C between the ramp after the discharge and the ramp from idle (two samples) | 1, 1 | 0, 1 | 0, 1 | 2, 1 | 3, 1 | discharge_ramp at 1.2 V, extracted core, runs by hand of 2026-12-25 (doc/runs.md, "Two run sets for discharge_ramp") |
| cells that change at 25 C when PWRUP rises 3 us into the idle, through a wake and a fresh discharge (two samples) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | discharge_ramp at 1.2 V, extracted core, runs by hand of 2026-12-25 (doc/runs.md, "Two run sets for discharge_ramp") |

The hold keeps every cell at every corner and seed. At ff_hot the standby splits into the cells (612 to
614 nA, 161 of them into the low bit lines), the bit-line loads (15 nA), the sleep switch and clamps
(29 nA), the header (16 to 17 nA) with the always-on buffers (47 nA) and the footer (3 nA), per_standby
on the schematic. The main figure is not met on one run: at ff_hot on sample 2, 8.6% of the cells change
at some temperature. The energy of a use has no figure yet, and a whole use does not fit its bench's
limit of 3 minutes: see the README's table and the sign-off's open items.

The rail ramp at tt on sample 1 (powerup bench, extracted core), with VDDA and the storage nodes of
the first four cells of row 0:

![power-up ramp](ramp.png)

The share of cells that differ from their 25 C value at each temperature, at every corner and on both
samples (tempdrift bench at 1.2 V, extracted core):

![drift against temperature](drift.png)

## Controller

The controller is rtl/puf_ctrl.sv. Its figures come from the RTL and from its netlist out of the kit's
stock OpenROAD flow (flow/run.tcl, 50 MHz CLK, ACLK as a generated clock, ROW, RD, WR and D timed
against ACLK at the macro's input latches). The figures are from the controller with WL_PARK: its
logic bench, a run of the flow bench (flow/run.tcl) and `make ctrl-hold`, all on 2026-12-25 with Q's max
input delay at 6.0 ns.

| figure | value | run |
|---|---|---|
| testbench cases failed (logic_bench, RTL around the array model) | 0 of 30 | logic bench, RTL |
| outputs unknown after RST_N, reset in each of the 12 states (logic_reset) | 0 | logic bench, Icarus |
| cells, die | 761 (81 flip-flops, one latch, 62 hold buffers), 194 um square | flow bench |
| violations (route DRC, antenna, slew, capacitance, fanout, KLayout DRC) | 0 | flow bench |
| setup slack at slow and at fast, ns (5% derate) | 0.000 and 0.000 | flow bench |
| hold slack at slow and at fast, ns (5% derate) | 0.367 and 0.096 | flow bench |
| power with CLK running, at slow and at fast, uW (estimate) | 376 and 588 | flow bench, OpenSTA report_power |
| energy over a use of 416 cycles at 50 MHz, at slow and at fast, nJ (estimate) | 3.1 and 4.9 | the power above over 8.32 us |
| supply current in the hold at ff_hot, CLK stopped low, uA | 15.65 | make ctrl-hold, mapped netlist on transistors |

The setup slack is that of the access-gate latch, which borrows, so OpenSTA counts it at zero; 9.35 ns
(slow) and 9.67 ns (fast) of its borrow limit are left. The worst flip-flop paths start at Q, whose max
input delay of 6.0 ns after ACLK falls is the read deck's ACLK-to-Q at the pins (5.39 ns at ss_cold,
5.89 ns at ss, 1.08 V and 110 C, and 5.97 ns there with mismatch, by hand). They have 2.22 ns at slow and
3.23 ns at fast (OpenSTA on the final netlist and parasitics of the flow bench in the clean-clone run of
87303b8 on 2026-12-25, with WL_PARK), and had 2.32 and 3.26 ns before WL_PARK was added.
The KLayout deck's 15 chip-level density rules are left to the chip's fill. The power is OpenSTA's
estimate with an input activity of 0.1. The flip-flops and the clock tree take 97% of it, so the
controller spends about 15 to 25 times the 185 pJ that "Humvert architecture", Budgets, plans for the
transistors of a use. Gating the clock of the shift and row registers outside their own phases would
cut it.

The controller's own hold current is far larger than the array's. The macro holds data at 0.69 uA at
ff_hot (standby_current, limit 1 uA), while the controller, which stays powered on VDD with the
header and footer control, draws 15.65 uA at the same corner from its stdcells' leakage. The
specification's standby row covers the array and periphery, so the chip's budget for the hold must add
the controller's figure to it. The controller must stay powered in the hold to keep its state.

## Model results

The real-number model (model/puf_array.sv, run by the model bench) gives each cell a power-up offset,
the weighted sum of its six devices' mismatch draws in the extracted core, with one sensitivity per
device parameter measured on a bare cell at the corner. A power-up gives q = 1 with the probability
that the noise sigma from .noise sets, so every intra-distance below is an expectation and an estimate.
The model runs the controller's RTL through a whole use at every corner, and its serial stream matched
the predicted power-up state on every run (stream_errors 0).

The figures come from the model bench of the whole sign-off run on a clean clone of 0a1fe86 (README; the run
of 87303b8 gave the same least and greatest value of each aging row, and its other figures were not compared),
on both samples at every corner; the NBTI shifts are those of sample 1. Its hold point comes from the
macro, whose mismatch draws moved with the decoder's new devices, so the aging figures differ from
earlier runs by up to 0.1 points. model_agreement, the share of
cells whose modelled power-up value equals a transistor ramp of the extracted core at tt (the core
alone, its rail driven from 0 to VDD in 20 ns through 20 ohm rather than by the header), is 94.53% on
sample 1 and 96.48% on sample 2 against 95%, so it is not met (What is not met). With a wrong-sign
pull-up sensitivity it falls to 32.8%, and with another seed's draws to 51.2 and 53.5%.

| corner | hold VDDA - VSSA, V | NBTI shift low, mid, high, mV | intra-distance at time zero, % | wb_rise low, mid, high, points | nowb_rise low, mid, high, points | read at 25 C after life, wb / nowb high, points |
|---|---|---|---|---|---|---|
| tt | 0.99 | 0.10, 0.62, 2.49 | 6.7 to 7.4 | -0.17 to -0.14, -0.97 to -0.83, -3.37 to -2.92 | 0.14 to 0.17, 0.90 to 1.06, 3.97 to 4.77 | -3.24 to -2.92 / 3.98 to 4.64 |
| ss_cold | 0.85 | 0.02, 0.12, 0.49 | 4.1 to 5.2 | -0.04 to -0.03, -0.22 to -0.17, -0.85 to -0.66 | 0.03 to 0.04, 0.18 to 0.23, 0.73 to 0.94 | -0.36 to -0.31 / 0.37 to 0.44 |
| ff_hot | 0.68 to 0.69 | 0.06, 0.39, 1.55 | 9.0 to 10.5 | -0.10 to -0.09, -0.59 to -0.53, -2.23 to -2.00 | 0.09 to 0.10, 0.55 to 0.61, 2.33 to 2.57 | -1.80 to -1.37 / 1.76 to 2.21 |
| sf_cold | 0.86 | 0.02, 0.13, 0.52 | 5.4 to 5.7 | -0.03, -0.21 to -0.20, -0.79 to -0.75 | 0.03, 0.20 to 0.21, 0.83 to 0.87 | -0.74 to -0.59 / 0.65 to 0.81 |
| fs_hot | 0.87 to 0.88 | 0.16, 0.95, 3.79 | 7.7 to 9.9 | -0.24 to -0.20, -1.42 to -1.18, -4.86 to -3.96 | 0.21 to 0.25, 1.31 to 1.55, 5.97 to 6.96 | -3.41 to -2.93 / 5.27 to 6.22 |

The aging rows judge the change of intra-distance at the corner's temperature over ten years in the
hold at that corner, against the time-zero response at that temperature. With write-back the cells
hold the inverse of their power-up state and the distance falls; without it the cells hold their
power-up state and it rises. The 25 C columns read the same aged array at 25 C against the time-zero
response at 25 C; they gate nothing.

![intra-distance over life](aging.png)

### NBTI magnitudes

The pull-up that is on while a cell holds its value shifts by A t^0.25 (V/1.2)^3.5 exp(-Ea/k (1/T -
1/300 K)) with Ea = 0.1 eV, V = VDDA - VSSA in the hold at the corner and t = ten years. The
references give aging as a change of intra-distance, not of threshold. "Countering the Effects of
Silicon Aging on SRAM PUFs" (Section III-C) runs an accelerated test equal to a little over six years at
40 C and 1.2 V, with the same time and voltage exponents. Its Section V finds full anti-aging 0.35%
more reliable after that time and 2.45% better than doing nothing, so the mean intra-distance fell by
0.35 points with full anti-aging and rose by about 2.1 points without it. For Gaussian
offsets and noise, a shift dVth toward the opposite value raises the mean intra-distance, to first
order, by dVth / (sqrt(2 pi) sigma), with sigma = 24.3 mV for our cell at tt (offsets and noise
together). We take the reference's SRAM to have that spread and solve for the shift after its six
years:

| magnitude | from | shift after 6 years at 40 C, mV | A, V/s^0.25 |
|---|---|---|---|
| low | the 0.35-point change with full anti-aging (Section V) | 0.21 | 1.54e-6 |
| mid | the 2.1-point rise without anti-aging (Section V) | 1.28 | 9.28e-6 |
| high | four times mid | 5.1 | 3.71e-5 |

No reference gives the high magnitude. It covers our assumption that the reference's SRAM has our
spread, and the footnote of Section III-D, which reads the slowing of every effect late in the
experiment as an acceleration factor that falls with time, so that the equivalent age is overstated.

## Layout

![puf_core layout](puf_core.png)

The core is 107.2 by 68.6 um (7,354 um2): the 16 by 16 array of mirrored cells (5.68 by 1.16 um, the
pull-down drawn as two fingers) inside a ring of dummy cells, and below it the column periphery on the
cell pitch. It is DRC clean and matches its schematic in LVS (`signoff run signoff/puf_core.toml`), and
core_powerup_hw gives 0.477 to 0.555 at tt, ss_cold and ff_hot on both samples; doc/layout.md describes
it.

## What is not met

These are the open items of the sign-off (signoff/pending) as of the whole sign-off run named in the
README.

- Drift: at ff_hot on sample 2, 8.6% of the cells change at some temperature against 8% (drift_any,
  extracted core); the other nine runs give 2.0 to 7.4%, and three attempts are recorded. The same
  sample at the fast crossing gives 8.2%. The stretch target of 4% is missed on seven of ten runs.
- Function and sequence: a whole use with the controller on transistors does not fit its bench's
  limit at the tolerances that carry the ramp, so function_typical, function_corners, readback_errors,
  discharge_nodes and sequence_energy have no value. Run by hand without the limit on the schematic
  before the hold, both tt samples gave stream_errors 0.
- Second power-up: second_powerup is failing. The built macro misses it at ff_hot (a filed case on
  the macro with the extracted core and one mismatch sample, not rerun here) when the sense latches
  hold different data as the two ramps start (a use that PWRUP ends during the shift-out against one
  that ends from the hold), because SLEEP clamps every Q low against the latches while
  VDDP floats, and VDDP and the bit lines fall through the ramp by an amount that depends on the
  latched data. On the macro with the extracted core, a ramp after a wake and a fresh discharge
  repeats the ramp after the first discharge when the sense latches hold the same data at both ramps
  (discharge_ramp_repeat).
- Model agreement: the model matches the transistor ramp on 94.5% of the cells on sample 1 against 95%
  (96.5% on sample 2), and so the planted cell fault, which brings it to 83%, cannot be counted as
  caught.
- Noise: 8.7 to 11.7% of the cells are noise-unstable against the stretch target of 5% (an estimate
  from .noise).
- Open findings: the sense amplifier's kick-back on the bit lines, VDDP left floating after SLEEP
  rises (the cause of second_powerup's miss), the header's ramp outside
  12 to 20 ns at three crossings, a 0.4% capacitance difference between BL and BLB of every column, and
  a core of 7,354 um2 against the 1,850 um2 planned.
- The controller draws 15.65 uA in the hold at ff_hot, which the standby row does not cover, and most
  of the energy of a use.
