# Real-number model of the array

The model is puf_array (model/puf_array.sv), the array stand-in of the controller's testbench grown
into a real-number model. Each cell carries the mismatch draws of its six device positions, and its
power-up offset is their weighted sum with one sensitivity per position. The offset is in volts of
left pull-up threshold and positive toward q = 1. A power-up gives q = 1 with probability
Phi(offset / sigma), so intra-distance is an expectation and needs no random draw. NBTI adds to the
threshold of the pull-up that is on while the cell holds its value. Without offset files the stand-in
behaves as before, with the random patterns of load_seed.

The model bench (`tclsh model/run.tcl`, bench model of signoff/humvert.toml) builds every input at
the corner and seed that signoff gives, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and then runs
model/puf_model_tb.sv, the controller RTL around the model, in Icarus.

| deck | what it gives | corners |
|---|---|---|
| draws.sp | delvto, factuo, w and l of every device of the extracted core, also for a second seed | all |
| ramp.sp | the transistor ramp of the whole core (20 ns rail ramp, the same draws), its 256 states | tt |
| sensitivity.sp | the 24 sensitivities of one bare puf_bitcell, at the corner and at 25 C | all |
| noise.sp | the power-up noise sigma from .noise on a half cell, at the corner and at 25 C | all |
| hold.sp | VDDA - VSSA after a 20 ms hold of the macro (the transient of per_hold_op) | all |

## Offsets

A device of the extracted core is mapped to its cell and position by its connections to the labelled
storage nodes xr{row}c{col}_q and _qb: a PMOS or NMOS with its gate on qb drives q and is the left
pull-up or pull-down, and an NMOS with its gate on a word line is the access device of the node it
touches. The pull-downs are drawn as two fingers (1.17 and 0.33 um); their delvto, factuo and length
are combined weighted by width, and their width changes are summed.

The sensitivities come from one bare cell on the same ramp as the core, with all six devices set to
their nominal values. Each of delvto (0.5 mV), factuo (5e-4), w and l (1 nm) of each position is
nudged alone, and the split q - qb is read at the time where the left pull-up's nudge has grown it to
5 mV. 1 and 2 mV on the left pull-up gave splits in the ratio 1.99, so this is the linear range.
A separate operating point of a lone PMOS shows that a positive delvto lowers its current, and the
bench fails unless the left pull-up's delvto sensitivity agrees with that sign.

The width and length draws are in the sum as well as delvto and factuo. The pull-up's narrow-width
effect makes its width draw (4 nm sigma) worth about 3.6 mV of offset. On 128 bare cells with their own
draws the model matched 118 cells with delvto and factuo alone and 125 with w and l added, the three
misses within 1 mV of zero.

## Noise

A half cell with its node tied sits at the metastable point, as in benches/noise.sp. Its node noise
from .noise is referred to pull-up threshold through the shift of the switching point that a 1 mV
pull-up nudge gives, and both halves add: sigma = sqrt(2) v_n / (dV_switch / dVth). At tt this is
5.8 mV against an offset spread of about 24 mV. The noise is taken at VDD, where the decision is made
at a lower rail, so it is an estimate, and the bench says so.

## NBTI

The pull-up that is on during storage shifts by

    dVth = A t^0.25 (V / 1.2)^3.5 exp(-Ea/k (1/T - 1/300 K)),  Ea = 0.1 eV,

with t ten years in seconds, V the hold voltage VDDA - VSSA from the bench's own 20 ms hold, and T the
corner's temperature. The shift is added to the delvto draw in the direction that weakens the PMOS.
With write-back the array holds the inverse of the power-up state at the life temperature, as the
controller leaves it in the hold; without it, the power-up state itself.

### The three magnitudes

The references give the ageing as changes of intra-distance, not of threshold. "Countering the
Effects of Silicon Aging on SRAM PUFs" (R. Maes, V. van der Leest) reports, over an accelerated
experiment equal to a little over six years at 40 C and 1.2 V (Section III-C, acceleration factor 18.6
from the same voltage exponent 3.5 and time exponent 0.25), that the mean intra-distance rose by about
2.1 percentage points without anti-ageing and fell by 0.35 points with full anti-ageing (Section V:
0.35% more reliable, and 2.45% better than doing nothing).

For Gaussian offsets (sigma_o) and noise (sigma_n), moving every cell toward its opposite value by
dVth raises the mean intra-distance, to first order, by dVth / (sqrt(2 pi) sqrt(sigma_o^2 +
sigma_n^2)). We take the reference's SRAM to have the same spread as our cell at tt (sigma_o about
24 mV, sigma_n 5.8 mV, so 24.3 mV together) and solve for the shift after six years at 40 C and 1.2 V:

| magnitude | from | shift after 6 years at 40 C | A (V/s^0.25) |
|---|---|---|---|
| low | the 0.35-point change with full anti-ageing (Section V) | 0.21 mV | 1.54e-6 |
| mid | the 2.1-point rise without anti-ageing (Sections IV and V) | 1.28 mV | 9.28e-6 |
| high | four times mid | 5.1 mV | 3.71e-5 |

No reference figure gives the high magnitude. It covers the assumption that the reference's SRAM
has our spread, and the footnote of Section III-D, which reads the slowing of every effect near the
end of the experiment as an acceleration factor that falls over time, so that the six years overstate
the effective age. Ten years in the hold at tt (0.98 V, 27 C) gives 0.10, 0.62 and 2.47 mV.

## Figures

| figure | meaning |
|---|---|
| agreement_pct | cells whose modelled power-up value equals the transistor ramp (tt only) |
| agreement_wrong_sign_pct, agreement_other_seed_pct | the same with both pull-up threshold sensitivities negated, and with the draws of seed + 1000; the bench fails if either reaches the agreement limit |
| wb_rise_*_pct, nowb_rise_*_pct | change of mean intra-distance at the corner temperature over the life, against time zero at that temperature, with and without write-back, in percentage points |
| wb_rise_25c_*_pct, nowb_rise_25c_*_pct | the same read at 25 C against time zero at 25 C, after the life at the corner (gates nothing) |
| wb_distance_25c_*_pct, nowb_distance_25c_*_pct | the mean intra-distance read at 25 C after the life, against time zero at 25 C |
| nbti_shift_*_mv | the threshold shift of each magnitude |
| hw, intra_distance_pct, intra_distance_25c_pct | the model's Hamming weight and time-zero intra-distance (estimates) |
| noise_sigma_mv, offset_mean_abs_mv | the noise sigma, and the mean of the offsets' magnitude, which shows mismatch acting |
| stream_errors, held_errors | bits of the controller's serial stream that differ from the predicted power-up state, and held bits that are not its inverse after the use; the bench fails unless both are 0 |
| hold_v, hold_cells_kept | the hold voltage that the model used, and the cells that the hold transient kept |

## Tests

`tclsh tests/model/run.tcl` tests the bench's procedures on synthetic netlists and recorded show
output, the array model against known answers in Icarus (tests/model/puf_array_test.sv), and the
model testbench on a recorded tt run (tests/cases/model/recorded_tt2), where agreement must pass and
the wrong-sign and other-seed models must fail. Garbled and missing inputs must stop each of them.
