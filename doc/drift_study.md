# Power-up drift of the bare cell

The power-up value of a cell is set while the array rail ramps. This note reports how much of the drift
between 25 C and the ends of the range (-40 and 110 C) the cell itself carries, which device pair
decides the value at each temperature, and what the device sizes and the ramp time change. Every
figure below is a schematic figure of bare cells, with no header, periphery or wiring beyond the
0.2 fF on each storage node.

## Decks

- `benches/blocks/col_drift_cells.sp` holds 256 puf_bitcell instances with the bit lines at VDD and the
  word line low. The rail ramps from 0 to 1.2 V through 10 ohm, and the deck runs -40, -5, 25, 60 and
  110 C in one run. It prints cold_pct, hot_pct and any_pct against the 25 C value, and the mean
  |v(q) - v(qb)| at a quarter of the ramp (early_split_mv). A run in which any ramp stops prints no
  figures.
- `benches/blocks/col_drift_weights.sp` holds 92 cells without mismatch, each with a set offset in
  series with chosen gates. It gives, at each temperature, the weight of a pull-down and of an access
  gate offset against the same offset on the pull-up.
- `benches/blocks/col_cell_write.sp` writes a 0 over a 1 at sf_cold (1.08 V, -40 C, no mismatch) with
  the word line up and BL pulled low through a 1 um/0.13 um NMOS.
- `benches/blocks/col_cell_hold.sp` gives the leakage of one holding cell at ff_hot (1.32 V, 110 C, no
  mismatch) with the pull-down sources on VSSA = 0.25 V, every NMOS bulk on VSS and the bit lines at
  VDD. It repeats the cell devices, because puf_bitcell has no separate bulk pin.

The mismatch draws are made once, when the netlist is read. The same seed therefore gives the same
cells at every temperature (checked with `show` on the instance parameters at each temperature). The
draws follow the instance order, so with the same seed every size variant sees the same normalized
draws, scaled by its own areas.

## Start of the ramp

The first runs started from the operating point at a dead rail. There the access devices, with their
bit lines at VDD, set each storage node to its own leakage balance near 30 mV, with several mV between
q and qb, and the ramp amplifies that split. In the macro the discharge leaves both nodes at 0 V before
the header turns on, so the deck now starts every node at 0 V with `.ic`. The two starts give
different weights (below), and only the discharged start is used for the study.

## Which pair decides

With both nodes at 0 V when the rail starts, the pull-up pair conducts first and acts as a latch on
its own, while the pull-down gates are still low. The pull-down and access devices join only when
their subthreshold current becomes comparable before the cell has resolved, which happens when hot.
The weights from col_drift_weights.sp (tt, 500 ns ramp, present sizes) are:

| temperature | pull-down weight | access weight |
|---|---|---|
| -40 C | below 0.05 | below 0.025 |
| -5 C | below 0.05 | 0.026 |
| 25 C | 0.077 | 0.035 |
| 60 C | 0.161 | 0.057 |
| 110 C | 0.385 | 0.154 |

A weight is the pull-up offset divided by the pull-down (or access) offset that balances it, for gate
offsets of the same sign of effect. Each device then contributes its weight times its threshold sigma
(3.9 mV um for the lv NMOS and 2.2 mV um for the lv PMOS, over the square root of the area). For the
present cell that is 15.8 mV from the pull-up, 19.7 mV times the weight from the pull-down and 27.9 mV
times the weight from the access device. The offset of a cell is the sum of these, so the fraction of
cells that change sides between two temperatures is the angle between the two weighted vectors over
180 degrees. This predicts 12.5% at 110 C and 3.6% at -40 C for the present cell, against 12.1 and
7.8% hot and 2.0% cold measured on seeds 1 and 2. The hot drift is the pull-down pair, with the access
devices second, gaining weight as the temperature rises.

Copies of the weights deck with other sizes and ramps (the same offsets, not committed) give the rest.
The weights at 110 C stay near 0.39 for the pull-down whatever its size (0.225, 0.30, 0.60 and
1.00 um at 0.13 um, and with pull-up lengths of 0.13 to 0.30 um), so the pull-down contributes in
proportion to its threshold sigma. A wider pull-up raises the pull-down weight (0.556 at 110 C for a
0.30 um pull-up) and a longer pull-up shrinks its own sigma, so both make the drift worse. The ramp
time moves the weights most. At 100 ns the pull-down weight at 110 C is 0.217, and at 2 us it is
0.714, because a slower ramp leaves more time for subthreshold current before the latch resolves.

With the operating-point start the weights were quite different: the pull-down weight went from 0.42
at -40 C to 1.03 at 110 C, and the access weight was 0.62 to 0.73 at every temperature, since both set
the leakage split at the start.

## Runs of col_drift_cells.sp

Sizes are W/L in um, pull-up (PU), pull-down (PD) and access (AX). All runs are at 1.2 V with the
`.ic` start unless marked otherwise. Early split is early_split_mv at -40 and 110 C.

| PU | PD | AX | ramp | corner | seed | cold % | hot % | any % | early split (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 0.15/0.13 | 0.30/0.13 | 0.15/0.13 | 500 ns | tt | 1 | 3.52 | 9.77 | 13.28 | 12.9, 67.4 (operating-point start) |
| 0.15/0.13 | 0.30/0.13 | 0.15/0.13 | 500 ns | tt | 2 | 3.91 | 7.42 | 11.33 | 12.7, 64.7 (operating-point start) |
| 0.15/0.13 | 0.60/0.13 | 0.15/0.13 | 500 ns | tt | 1 | 4.69 | 6.64 | 11.33 | 10.3, 48.0 (operating-point start) |
| 0.15/0.13 | 0.30/0.13 | 0.15/0.13 | 500 ns | tt | 1 | 1.95 | 12.11 | 14.06 | 0.51, 49.8 |
| 0.15/0.13 | 0.30/0.13 | 0.15/0.13 | 500 ns | tt | 2 | 1.95 | 7.81 | 9.77 | 0.44, 51.5 |
| 0.15/0.13 | 0.60/0.13 | 0.15/0.13 | 500 ns | tt | 1 | 2.34 | 8.98 | 11.33 | 0.39, 35.5 |
| 0.15/0.13 | 1.00/0.13 | 0.15/0.13 | 500 ns | tt | 1 | 1.95 | 6.25 | 8.20 | 0.32, 27.5 |
| 0.15/0.13 | 1.00/0.13 | 0.15/0.13 | 500 ns | tt | 2 | 0.39 | 6.25 | 6.64 | 0.28, 28.6 |
| 0.15/0.13 | 1.00/0.13 | 0.15/0.13 | 500 ns | ff | 1 | 1.95 | 15.63 | 16.80 | 7.0, 294.7 |
| 0.15/0.13 | 0.30/0.13 | 0.15/0.13 | 100 ns | tt | 1 | 2.34 | 5.08 | 7.42 | 0.45, 9.3 |
| 0.15/0.13 | 0.30/0.13 | 0.15/0.13 | 100 ns | tt | 2 | 0.39 | 4.30 | 4.69 | 0.39, 9.5 |
| 0.15/0.13 | 0.30/0.13 | 0.15/0.13 | 500 ns | ff | 1 | 4.30 | 23.05 | 27.34 | 8.0, 297.6 |
| 0.15/0.13 | 0.30/0.13 | 0.15/0.13 | 100 ns | ff | 1 | 1.95 | 15.63 | 17.58 | 2.2, 117.6 |
| 0.15/0.13 | 1.00/0.13 | 0.15/0.13 | 100 ns | tt | 1 | 2.34 | 1.56 | 3.91 | 0.22, 6.5 |
| 0.15/0.13 | 1.00/0.13 | 0.15/0.13 | 100 ns | ff | 1 | 3.13 | 7.03 | 9.77 | 2.0, 54.8 |

The first discharged-start run of the present cell stopped with 'timestep too small' at -40 C and
printed no figures. The deck has carried `rshunt=1e12` since, and no run has stopped with it.

## Predictions from the weights

| PU | PD | ramp | predicted cold % | predicted hot % |
|---|---|---|---|---|
| 0.15/0.13 | 0.30/0.13 | 500 ns | 3.6 | 12.5 |
| 0.15/0.13 | 0.225/0.13 | 500 ns | 4.0 | 14.2 |
| 0.15/0.13 | 0.60/0.13 | 500 ns | 3.0 | 9.5 |
| 0.15/0.13 | 1.00/0.13 | 500 ns | 2.6 | 7.4 |
| 0.30/0.13 | 0.30/0.13 | 500 ns | 6.9 | 12.7 |
| 0.15/0.20 | 0.30/0.13 | 500 ns | 5.7 | 15.4 |
| 0.15/0.30 | 0.30/0.13 | 500 ns | 7.5 | 16.9 |
| 0.15/0.13 | 0.30/0.13 | 100 ns | 1.5 | 9.0 |
| 0.15/0.13 | 0.30/0.13 | 2 us | 6.0 | 19.5 |

All at tt with the access device at 0.15/0.13. The cold figures are upper bounds where a weight lay
below the sweep. The predictions count only threshold draws, so they miss the width, length and
mobility draws, which is why they differ from the runs by a few cells.

## Cell checks

| PU | PD | AX | read beta | write at sf_cold | hold at ff_hot |
|---|---|---|---|---|---|
| 0.15/0.13 | 0.30/0.13 | 0.15/0.13 | 2.0 | flips, 78 ps after the word line | 1.91 nA |
| 0.15/0.13 | 0.60/0.13 | 0.15/0.13 | 4.0 | flips, 105 ps | 2.44 nA |
| 0.15/0.13 | 1.00/0.13 | 0.15/0.13 | 6.7 | flips, 145 ps | 3.27 nA |
| 0.15/0.20 | 0.60/0.13 | 0.15/0.13 | 4.0 | flips, 94 ps | 1.93 nA |

The hold figure is the current from VDDA. The bit lines add 6 pA. From the differences between rows,
the pull-down adds 1.8 to 2.1 nA per um of width at ff_hot with its source on VSSA, which leaves about
1.4 nA for the 0.15/0.13 pull-up, and a 0.20 um pull-up length takes 0.5 nA off that.

## Conclusions of the first study

- The bare cell carries the hot drift on its own, about 8 to 12% at tt on a 500 ns ramp. The pull-up
  pair decides when cold, and the pull-down pair, then the access devices, gain weight as the
  temperature rises.
- A pull-down of 1.00/0.13 brings tt to 6.25% hot and 6.6 to 8.2% any, but at ff it gives 15.6% hot,
  and its hold leakage (3.27 nA) is more than twice the 1.4 nA per cell of the standby budget. A
  pull-down of 0.60/0.13 only reaches 9% hot at tt. No size tried meets 8% at every corner, so
  puf_bitcell is left as it is.
- The longer pull-up that the hold needs raises the hot drift (15.4% predicted for 0.15/0.20), so the
  hold and the drift pull the pull-up length in opposite directions.
- The ramp time matters as much as the pull-down size. At 100 ns the present cell gives 4.3 and 5.1%
  hot and 4.7 and 7.4% any at tt, but 17.6% any at ff, and at 2 us the prediction is 19.5% hot.
- ff is the hard corner, since its fast NMOS joins the decision earliest. The present cell gives
  27.3% any there. A 1.00/0.13 pull-down with a 100 ns ramp gives 3.9% any at tt and 9.8% at ff (seed
  1), the best pair tried and still over 8% at ff. A faster header ramp with a wider pull-down is the
  direction to follow, and the hold budget must then be found elsewhere (a longer or lower-leakage
  pull-up costs drift, as above).

Not run: the ss, sf and fs corners, seed 2 at ff, any access size other than 0.15/0.13, a 256-cell
run of a 2 us ramp or of a longer pull-up, and the weights deck at any corner other than tt.

## The cell that was chosen
The study led to a cell that its pull-ups decide at every temperature: pull-up 0.15/0.13 um, pull-down
1.50/0.13 um and access 0.30/0.13 um, on a header ramp of 12.5 to 18 ns from 10 to 90%. On 256 bare
cells with a 20 ns ramp (10 to 90%) it gives at most 4.7% any drift at tt, ss, sf and fs on both seeds
and 6.6% at ff on seed 1 (doc/runs.md). At ff on seed 1 the figure stays near 6% from 12 to 20 ns of
ramp, with a pull-down of 1.00 or 1.50 um and an access device of 0.30 or 0.45 um, and 2.7 to 3.9% of
it is cold drift that the pull-ups carry alone. The extracted macro gives 2.0 to 7.4% any on nine of
its ten runs and 8.6% at ff_hot on sample 2.

Not run for the new cell: the weights deck (col_drift_weights.sp), so the weights above are of the first
cut on a 500 ns ramp.
