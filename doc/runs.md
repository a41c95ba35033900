# Recorded runs

Runs made while the macro was built, outside CI, with what they gave. Every one simulates the schematic
with estimated wire loads; none is of an extracted layout or of the model. Sign-off runs write their
decks and logs under build/signoff/, which is not committed.

## Block benches
Each was run as `signoff sim signoff/humvert.toml BENCH --corner C` at tt, ss_cold, ff_hot, sf_cold and
fs_hot, without mismatch unless said.

| bench | figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| col_read | read beta | 2 | 2 | 2 | 2 | 2 |
| col_read | access with SAE fixed 1.5 ns after WL, ns (1 / 0) | 1.83 / 1.88 | 2.02 / 2.10 | 1.78 / 1.81 | 1.91 / 1.98 | 1.82 / 1.86 |
| col_write | cell flip, ns | 0.21 | 0.34 | 0.16 | 0.32 | 0.16 |
| col_write | read bump, mV (no flips) | 161 | 118 | 220 | 128 | 204 |
| col_precharge | recovery to 50 mV of VDD, ns | 0.26 | 0.36 | 0.19 | 0.25 | 0.26 |
| col_sa_offset | resolve 100 mV, ns (1 / 0) | 0.43 / 0.48 | 0.63 / 0.72 | 0.37 / 0.41 | 0.50 / 0.58 | 0.42 / 0.46 |
| col_sa_offset | kick-back, mV | 175 | 140 | 207 | 144 | 205 |
| per_header_ramp | HDR_ON to VDDA at 98%, ns | 429 | 525 | 399 | 425 | 475 |
| per_header_ramp | drop at 100 uA, mV | 14.9 | 15.7 | 14.7 | 13.7 | 16.9 |
| per_header_ramp | VDDA 200 ns after HDR_ON falls, mV | 0.0004 | 0.00004 | 0.055 | 0.00008 | 0.010 |
| per_rowdec | WLE to word line, ns | 0.39 | 0.59 | 0.28 | 0.43 | 0.37 |
| per_timer | least non-overlap, ns | 0.148 | 0.130 | 0.163 | 0.130 | 0.166 |
| per_timer | word line to SAE, ns | 1.67 | 2.11 | 1.53 | 1.83 | 1.68 |
| per_standby | decoder and timer, nA | 8.7 | 0.78 | 629 | 2.3 | 200 |

`signoff sim signoff/humvert.toml col_sa_offset --corner tt --samples 30` gave an offset of -3.0 mV mean and
13.2 mV sigma. `col_powerup_cell` with 30 samples at tt powered up to 1 in 14 of 30 cells.

The figures of the block benches come from the circuits as the block work left them. The macro work
changed puf_timer afterwards (the discharge hold of the data drives and the latch enable), which the block
benches have not been rerun on.

## Macro benches
| run | result |
|---|---|
| `signoff sim signoff/humvert.toml noise --corner tt` | unstable_pct 13.2 (estimate from .noise), noise 2.97 mV, offset sigma 17.9 mV |
| `signoff sim signoff/humvert.toml standby --corner ff_hot --samples 2` (before the storage-node wiring and the 5 ns step) | idd_ua 4.15 and 4.16 |
| `signoff sim signoff/humvert.toml powerup --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 2` (before the storage-node wiring) | ff_hot hw 0.488 and 0.492, fs_hot 0.453 with one sample; the other runs stopped in ngspice or ran past 6 minutes |
| power-up decks rerun by hand under other solver settings while the failure was searched (doc/failures.md) | the runs that finished gave hw from 0.453 to 0.559 |
