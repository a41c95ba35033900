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

## Solver runs of 2026-12-23
These ran ngspice 45 directly in a scratch folder, one thread a run and up to eight side by side, on
decks taken from the benches of this commit with the kit's tt mismatch models, to find options that carry
the rail ramp and what an access costs. The decks themselves are not committed. Figures are from the
schematic.

Power-up deck (benches/powerup.sp, whole macro, ramp at 120 ns, one read at 2.04 us), tt:

| options | seed | result | time points | CPU |
|---|---|---|---|---|
| trap, defaults, KLU | 1 | stopped at 381 ns | 144 | 48 s |
| chgtol 1e-18, trtol 3, KLU | 1, 2 | through, 138 and 126 cells at 1 | 2,246, 2,307 | 214 s, 218 s |
| chgtol 1e-18, trtol 7, KLU | 1 | through, 1 cell differs from trtol 3 | 1,618 | 169 s |
| chgtol 1e-18, trtol 20 or 50, KLU | 1, 2 | stopped at 371 to 383 ns | 195 to 265 | about 60 s |
| chgtol 1e-18, trtol 3 or 7, abstol 1e-10, KLU | 1, 2 | stopped at 374 to 377 ns | 326 to 464 | about 65 s |
| defaults with breakpoints every 1 ns from 250 to 520 ns (0.5 ns: seeds 1 to 3) | 1, 2 | through; seed 1 has 3 cells that differ from trtol 3, and seed 2 has 9 with the breakpoints from 120 to 720 ns | 1,732 (0.5 ns: 2,926) | 125 to 190 s |
| gear with the same breakpoints | 1 | through, no cell differs | 1,806 | 162 s |
| gear, trtol 50, breakpoints every 0.5 ns | 1 to 4 | through, 11 and 10 cells differ (seeds 1, 2) | about 2,865 | 155 to 161 s |

Access deck (the same macro with the header on from the start, cells set to a checkerboard by .ic, a
read, a write and a read of row 0), tt, seed 1, time points of the first read and transient CPU:

| options | read points | transient CPU for three accesses |
|---|---|---|
| trap, defaults, KLU | 72 | 36 s (6.1 iterations a point, 18.6 ms a load) |
| trap, chgtol 1e-15, trtol 7 | 148 | |
| trap, chgtol 1e-16, trtol 7 | 244 | |
| trap, chgtol 1e-18, trtol 7 | 397 | |
| trap, chgtol 1e-18, trtol 3 | 607 | |
| gear, defaults | 106 | 52 s |
| gear, trtol 20 | 67 | 32 s |
| gear, trtol 50 | 48 | 25 s |
| gear, trtol 100 or 200; trap, trtol 20 or 50 | | stopped in the write or the verify |

Whole use (benches/response.sp with the controller), tt:

| options | seed | result | CPU |
|---|---|---|---|
| trap, defaults, KLU | 1 | stopped at 15 ns, at the controller's first outputs | 38 s |
| trap, defaults, KLU, breakpoints every 1 ns over the ramp | 1 | through the ramp, stopped at the first write-back access, 3.50 us | 413 s |
| gear, KLU, breakpoints every 1 ns over the ramp | 2 | stopped in the ramp, 1.85 us | 308 s |
| gear, trtol 50 or 20, breakpoints every 0.1 ns over the first outputs and 0.5 ns over the ramp | 1, 2 | stopped at the first write-back accesses, 3.51 to 4.23 us | 235 to 632 s |

The response deck of this commit (benches/response.sp, chgtol 1e-18, trtol 3, KLU, xtrtol 3) was also run
by hand at tt for both samples without the 12-minute limit, two runs side by side with other work:

| sample | stream_errors | FAIL | hw | VDDA at the first word line | time points (rejected) | CPU |
|---|---|---|---|---|---|---|
| 1 | 0 | low | 0.527 | 1.2007 V | 78,979 (22,150) | 77.7 min |
| 2 | 0 | low | 0.488 | 1.2007 V | 78,610 (22,142) | 77.9 min |

Of the accepted points of sample 1, 4,312 fell before PWRUP rose (discharge), 5,935 in the ramp and the
wait, 38,348 in the 48 write-back accesses (about 800 an access) and 30,384 in the shift-out with its 16
reads. Each run took about 287,000 Newton iterations, 3.6 a point, at about 16.6 ms each.

256 bare cells on an ideal 500 ns rail ramp through 10 ohm (chgtol 1e-18, trtol 3, KLU, tt, seed 1),
cells that changed their power-up value against 25 C:

| bit lines | -40 C | 110 C |
|---|---|---|
| at VDD | 9 | 25 |
| at 0 V | 4 | 27 |
| floating on 1 pF | 3 | 28 |

Seed 2 with the bit lines at VDD stopped at 25 C; between -40 and 110 C it changed 29 cells.

The 256-cell reproducer (bare cells with both bit lines at VDD on an ideal 500 ns ramp through 10 ohm)
stopped at 362.5 ns at the default options, and again with trtol 1e3 or 1e6, itl4 50, or rshunt 1e9,
1e12 or 1e15. Restarted with uic from its last accepted state, it stopped after its first 1.6 ns step;
with a 10 ps maximum step it ran 20 ns on.

At the first controller edge of a use (10.25 ns), VDDA swung between +106 and -79 mV under trapezoidal
integration and between +106 and -81 mV under gear, so this excursion is not integrator ringing. DIS and
ACLK rang by 1.3 mV a point under trapezoidal integration and not under gear.

## Sign-off runs of 2026-12-23
| run | result |
|---|---|
| `signoff sim signoff/humvert.toml powerup --corner ss_cold --samples 2` (chgtol 1e-18, trtol 3, KLU) | hw 0.488 and 0.555, met on the schematic; about 3.8 minutes of wall time each, seven runs side by side |
| `signoff sim signoff/humvert.toml powerup --corner tt,ff_hot,sf_cold,fs_hot --samples 2` | hw 0.473 and 0.539 (tt), 0.477 and 0.480 (ff_hot), 0.480 and 0.559 (sf_cold), 0.457 and 0.480 (fs_hot); VDDA at the first word line within 1.5 mV of VDD at every corner |
| `signoff sim signoff/humvert.toml read --corner ss_cold --samples 2` (the same tolerances, 5 ns tran step) | access 3.053 and 3.064 ns, no read error, met on the schematic; about 7 minutes a run |
| `signoff sim signoff/humvert.toml read --corner ss_cold` on the deck of core, decoder and timer from .ic states (chgtol 1e-16, trtol 7, KLU), clean and with tests/faults/sae_chain_twice.patch in a copy | clean: access 3.059 and 3.069 ns, split 1107.7 mV, no read error, met on the schematic, about 70 s of CPU a run; faulted: 5.381 and 5.372 ns, no read error, so read_access fails on both samples |
| `signoff sim signoff/humvert.toml tempdrift --corner ss_cold --samples 2` | sample 1: cold_pct 1.56, hot_pct 13.67, any_pct 15.63, in 9 minutes; sample 2 stopped in ngspice in its 25 C ramp at 468 ns |
| the deck of that sample 2 rerun by hand with only its tolerances changed | trtol 2: stopped in two ramps (431 and 468 ns); chgtol 1e-19: stopped in one (426 ns); trtol 1: through, cold_pct 2.73, hot_pct 14.06, any_pct 16.02, in 11.8 minutes of CPU, too close to the limit to adopt |

At tt, sample 2 powered up with 126 cells at 1 when its deck was run by hand and with 121 under signoff
sim, which adds its own settings to the same deck. A few percent of the cells sit close enough to their
metastable point that the solver's settings decide them, which the noise estimate (noise_unstable) also
points to.

## Read deck tolerances
The read deck of core, decoder and timer was rerun by hand at ss_cold, sample 1, with only its options
changed, two runs side by side. The reference at chgtol 1e-18 and trtol 1 gave an access of 3.0550 ns
in 3,364 time points, on a stimulus that ran 2 ns longer after the second read.

| options | access, ns | time points (of them rejected) | wall time |
|---|---|---|---|
| defaults (chgtol 1e-14, trtol 7) | 3.5939 | 190 (16) | 50 s |
| chgtol 1e-15, trtol 7 | 3.0956 | 466 (107) | 58 s |
| chgtol 1e-16, trtol 7 | 3.0590 | 794 (204) | 84 s |
| chgtol 1e-16, trtol 3 | 3.0575 | 1,240 (356) | 103 s |
| chgtol 1e-18, trtol 3 | 3.0551 | 1,843 (453) | 123 s |
| gear, chgtol 1e-16, trtol 3 | 3.0599 | 1,826 (541) | 136 s |

Each run spent 17 to 22 s of its analysis time outside the transient, most of it in an operating point
that needs gmin stepping. The deck keeps chgtol 1e-16 and trtol 7.

## Layout of 2026-12-23
`$PYTHON_EXE layout/puf_core.py` writes the array (puf_array, 16x16 cells with the dummy ring, tie rows
and supply buses, 74.18 x 25.73 um) and a two-cell test layout (puf_pair) under build/layout/. Both were
checked with `signoff run` of a scratch configuration of kind analog (not committed) that lists them
against schematics of the array alone: DRC found no violation and LVS matched 1,536 devices and 50 ports
(12 and 6 for the pair). The bitcell used for that match had its two wire capacitors removed, because
LVS refuses a schematic with them. The kit's KLayout DRC deck, run by hand on the array without its
density rules, found no violation. With the pull-up lengthened to 0.20 um the cell grows to
3.94 x 1.28 um and both checks still pass. Density rules and antenna rules were not run.

## Whole sign-off run of 2026-12-23
`bash .ci/run` on a clean clone (SIGNOFF OPEN, 2 of 26 spec items met). Figures of the benches that gave
values, schematic with estimated wire loads:

| bench | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| powerup hw | 0.539, 0.473 | 0.555, 0.488 | 0.477, 0.480 | 0.559, 0.480 | 0.480, 0.457 |
| tempdrift cold_pct | 9.38, 9.77 | 1.56, stops | 10.55, 7.81 | 4.69, 3.52 | both stop |
| tempdrift hot_pct | 14.84, 12.89 | 13.67, stops | 25.78, 21.88 | 6.64, 7.42 | both stop |
| tempdrift any_pct | 24.22, 22.66 | 15.63, stops | 31.64, 25.78 | 12.11, 10.16 | both stop |
| read access_ns | | 3.053, 3.064 | | | |
| standby idd_ua | | | 4.148, 4.164 | | |

Both response runs stopped at the 12-minute limit, and every sequence run stopped in ngspice at its
first ramp (1.83 us at tt). The noise estimate gave 11.2 to 15.1% over the five corners.

## Waveforms read for the review of 2026-12-23
The decks that signoff wrote were rerun by hand with a wrdata line added, and the waveforms read:
- powerup, tt sample 1: DIS ends the discharge at 100 ns and the word lines fall, leaving the storage
  nodes at about -0.1 V (q and qb of r0c0 at -0.116 and -0.130 V). VDDA dips to -82 mV at 236 ns as
  the header starts (DR20), the cells resolve between about 350 and 450 ns with VDDA near 0.3 to
  0.5 V, VDDA reaches 1.199 V at 600 ns, and the read at 2.05 us disturbs the low node of r0c0 by 21
  mV. A second run to 190 ns gave a mean q - qb of +0.19 mV over the 256 cells, with q above qb in 126,
  so the end of the discharge leaves no bias common to the array.
- read, ss_cold sample 1: word line 1 rises at 1.1917 us and SAE 2.29 ns later; the sense outputs
  switch as the deck's figures say (access 3.053 ns, no read error). Around the row 0 read the high
  bit line of column 0 sits at 0.864 V against 1.08 V, the sense amplifier's kick-back (open).
- response, tt sample 1, to 3.62 us: the first controller edge raises every word line with the bit
  lines still high (see doc/failures.md, VDDA swings at the first controller edge); the discharge
  then holds every node at 0 V until 1.35 us; the header turns on at 1.56 us, VDDA dips to -83 mV at
  1.67 us, r0c0 resolves to q high by 1.9 us, and the first write-back accesses from 3.48 us read
  row 0, write its inverse (q of r0c0 falls to 0 V at 3.505 us) and read it back, with FAIL low.
  Printed there: hw1 0.535 and VDDA at the first word line 1.2008 V.

## Solver and discharge runs, second session of 2026-12-23
Schematic with estimated wire loads, decks rerun by hand from the copies that signoff writes, with the
changes named.

| run | result |
|---|---|
| access deck (header on, read, write and verify of row 0 from the operating point), tt seed 1, default tolerances, KLU | 296 points, 1,809 Newton iterations, 30 s of transient; written cell correct |
| the same at reltol 3e-3, trtol 20, trtol 20 with rshunt 1e12 or gmin 1e-11, under KLU or Sparse 1.3 | every one stopped in the write at 71.5 ns; with ngdebug every node was NaN |
| the same under gear at the defaults, reltol 3e-3 and trtol 20 | 418, 265 and 274 points; all correct |
| the same at chgtol 1e-18, trtol 3, every node saved | 2,352 points (607, 602 and 772 an access), 3.1 iterations a point; points ranked by node: the timer's delay cells first (about a quarter), then the input latches, the timer gates and the ACLK buffer |
| 256 bare cells on an ideal 500 ns ramp, defaults with KLU, maximum step 1 ns (seeds 1, 2), 2 ns (seed 2), gear at 2 ns (seeds 1, 2) | all stopped while the cells resolved (347 to 386 ns); seed 1 at 2 ns ran through |
| use deck with the clock drawn in the co-simulation, first 15 ns, chgtol 1e-18, KLU, seeds 1 to 4 | seeds 2 and 3 stopped at the first controller edge (10.2 ns); Sparse 1.3 passed seeds 1 and 2 |
| use deck with that clock, whole, several option sets | stopped in the ramp (gear at the defaults, 1.80 to 1.82 us), at the first access (Sparse 1.3, 3.48 us) or printed 'time reversal in Icarus Shim VPI' up to six times; not kept |
| per_timer and per_rowdec at tt after the discharge-order fix | discharge: PCH_N up 45.45 ns, WEN 45.82 ns, word line 46.21 ns; DIS alone raises no word line (0.4 mV); read and write non-overlap as before, WEN falls 0.35 ns before PCH_N |
| landed use deck (pulse clock) with the fix, first 40 ns, chgtol 1e-18, KLU, seeds 1 to 4 | all four pass the first edge; at tt seed 2 VDDA moves between +20 and -8 mV (+107 and -81 mV before) |
| `signoff sim signoff/humvert.toml read --corner ss_cold` with the fix | access 3.062 and 3.079 ns, no read error, 8 minutes a run |
| landed use deck with the fix, whole, tt, chgtol 1e-18, trtol 3, xtrtol 3, KLU, no limit | sample 1: stream_errors 0, FAIL low, hw 0.535, 100,729 points, 82.1 CPU-minutes; sample 2: stream_errors 0, FAIL low, hw 0.465, 100,850 points, 82.6 CPU-minutes |
| `signoff sim signoff/humvert.toml powerup --corner tt,ss_cold` with the fix | hw 0.469 and 0.539 at tt, 0.500 and 0.555 at ss_cold; every run through |
| `signoff sim signoff/humvert.toml tempdrift --corner tt` with the fix | both samples stopped in ngspice in one of their ramps (sample 1 at 25 C, 433 ns; sample 2 at -5 C, 349 ns), where the last whole run had both through; no figure |
| the same with a faster header ramp (one 0.15/10 um pull-down device in place of five: 88 ns to 98% of VDDA in per_header_ramp at tt, against 429 ns) | both samples stopped at 169 ns, in the -40 C and -5 C ramps; not kept, nothing learned about drift |

## Hold, 2026-12-23
The hold came in with puf_footer (120/0.13 um lv NMOS switch gated by a tied-input NOR2 of the
always-on SLEEP, and a 0.35/0.13 um diode-connected NMOS clamp) and puf_sleep (800/0.45 um hv PMOS
switch, 20/10 um hv NMOS decoupling capacitor on VDDP, and 35 minimum NMOS clamps on the word lines, WEN,
SAE, PCH_N and Q). Schematic with estimated wire loads throughout; block benches without mismatch unless
said.

| bench | figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| per_footer | read current of a row, bit lines held at VDD, uA | 850 | 471 | 1179 | 544 | 1079 |
| per_footer | VSSA at that current, mV | 4.4 | 2.8 | 6.6 | 3.1 | 6.0 |
| per_footer | on resistance at 100 uA, ohm | 5.2 | 6.0 | 5.6 | 5.8 | 5.5 |
| per_footer | hold sink at VSSA 0.25 V, nA | 4.1 | 0.006 | 394 | 0.037 | 193 |
| per_footer | own draw from VDD in the hold, nA | 0.013 | 0.00001 | 3.1 | 0.001 | 0.23 |
| per_footer | SLEEP fall to VSSA under 10 mV (0.5 pF), ns | 0.87 | 1.52 | 0.55 | 1.08 | 0.72 |
| per_sleep | switch leakage, VDDP at 0 V, nA | 0.034 | 0.00001 | 29.0 | 0.0001 | 6.2 |
| per_sleep | highest clamped net, 1 Mohm to VDD, mV | 3.5 | 3.9 | 4.2 | 3.6 | 4.1 |
| per_sleep | SLEEP fall to VDDP at 95% (2 pF, 100 uA), ns | 8.9 | 15.9 | 4.6 | 14.1 | 5.1 |
| per_sleep | drop as 0.64 pF of bit lines at 0.7 VDD recharge, % | 1.67 | 2.22 | 1.45 | 1.78 | 1.66 |
| per_hold_op | VSSA, V | 0.155 | 0.291 | 0.260 | 0.289 | 0.096 |
| per_hold_op | VDDA - VSSA, V | 1.045 | 0.789 | 1.060 | 0.791 | 1.224 |
| per_hold_op | VDDP, mV | 8.2 | 16.0 | 17.1 | 1.4 | 16.5 |
| per_hold_op | cells that kept their state (of 256) | 256 | 256 | 256 | 256 | 256 |
| per_hold_op | supply current, uA | 0.011 | 0.0008 | 0.763 | 0.0022 | 0.192 |

per_hold_op sets the checkerboard by .ic and runs 20 ms with steps growing to 0.4 ms. VSSA moved by
less than 0.001 mV over the last 5 ms at every corner. `signoff sim signoff/humvert.toml per_hold_op
--corner ss_cold,ff_hot --samples 2` gave VSSA 0.245 and 0.288 V (VDDA - VSSA 0.835 and 0.792 V) at
ss_cold and 0.227 and 0.269 V (1.092 and 1.051 V) at ff_hot, with all 256 cells kept in all four runs and
|q - qb| of at least 792 mV. About 110 s of CPU a run.

`signoff sim signoff/humvert.toml per_standby --corner ff_hot` split the hold current by supply:

| part | measured, nA | budget, nA |
|---|---|---|
| 256 cells (header switch current, VSSA 0.260 V) | 595 | 360 |
| puf_sleep switch off and its clamps | 29 | 60 |
| write drivers and sense amplifier inputs (inside the sleep switch's figure) | 19 | 40 |
| header and its clamp logic | 40 | |
| always-on HDR_ON and SLEEP buffers with their loads | 96 | |
| header, clamp logic and always-on buffers together | 136 | 80 |
| footer | 3.1 | 20 |
| total | 763 | 1000 |

Macro benches:

| run | result |
|---|---|
| `signoff sim signoff/humvert.toml standby --corner ff_hot` | idd_ua 0.839 and 0.817; array 666 and 643 nA, periphery 28.5 and 28.2 nA, rest 145 nA; VDDA 1.320 V, VSSA 0.227 and 0.269 V, VDDP 18 mV; nodes_lost 0 of 512 on both; VSSA moved under 0.1 uV over the 1 us window; about 38 s of CPU a run |
| the first version of the deck, under Sparse 1.3, sleep switch 400 um | idd_ua 0.827 on sample 1, both runs voided by a fault in the retention count (doc/failures.md); about 5.8 CPU-minutes a run; its operating point failed dynamic and true gmin stepping and was found by source stepping. With KLU the same deck took 64 s, 43 of them in the operating point (dynamic gmin stepping) |
| `signoff sim signoff/humvert.toml read --corner ss_cold` | access_ns 3.127 and 3.065, read_errors 0, VDDP drop 3.82 and 3.89%, VSSA rise 2.35 mV; about 75 s of CPU a run |

The read deck kept chgtol 1e-16, trtol 7 and KLU. The lowest VDDP falls 1.5 ns after ACLK rises, when
precharge refills the bit lines. The sleep switch and capacitor were chosen on that deck at ss_cold,
sample 1:

| sleep switch | capacitor on VDDP | VDDP drop, % | access, ns |
|---|---|---|---|
| 400/0.45 um hv PMOS | 20/10 um lv NMOS | 5.30 (5.36 sample 2) | 3.155 |
| 400/0.45 um hv PMOS | 40/10 um lv NMOS | 4.42 | 3.145 |
| 800/0.45 um hv PMOS | 20/10 um lv NMOS | 3.42 | 3.122 |
| 800/0.45 um hv PMOS | 40/10 um lv NMOS | 2.93 | 3.118 |
| 800/0.45 um hv PMOS | none | 4.16 | 3.130 |
| 800/0.45 um hv PMOS | 20/10 um hv NMOS (kept) | 3.82 | 3.127 |

Devices of the kit, 1 um wide, from single-device operating points:

| device | off current at ff_hot, 1.32 V across, nA | off current at ff_hot, 0.25 V across, nA | on resistance at ss_cold, ohm um |
|---|---|---|---|
| lv NMOS, 0.13 um | 4.45 | 1.66 | 876 |
| lv PMOS, 0.13 um | 9.54 | 4.34 | 2,537 |
| lv PMOS, 0.30 um | 1.41 | 1.24 | 4,654 |
| hv PMOS, 0.45 um | 0.055 | 0.047 | 26,100 |

The lv PMOS at 0.3 um needs about 60 um for the 78 ohm that gave a 6 to 11% drop in the lost first cut,
and then leaks 85 nA with VDDP collapsed, so it cannot meet both targets. The hv PMOS gives 33 ohm at
800 um for 29 nA. Thin lv gate oxide leaks about 9.5 nA/um2 at ff_hot with 1.32 V on it (0.15/0.13 um
gate 0.012 nA, 0.15/10 um gate 14.2 nA, 20/10 um gate 896 nA), the hv NMOS gate nothing measurable.

Further single runs:
- One cell at ff_hot with VSSA at 0.23 V draws 1.97 nA from VDDA with its bit lines at VDD, and 2.81 nA
  with them at 17 mV, near where they sit in the hold (46 mV in the standby deck, sample 1). 1.26 nA of
  that leaves through the access devices into the bit lines.
- per_hold_op at ss_cold, sample 1, with the footer's diode removed: VSSA 0.548 V and still rising by
  32 mV over the last 5 ms, VDDA - VSSA 0.53 V, all cells kept at 20 ms.
- per_hold_op as an operating point with the cell states as nodesets: every corner went through dynamic
  gmin stepping and ended with q = qb in every cell (|q - qb| under 0.001 mV, 126 to 130 cells on the
  expected side by chance, 40 uA at ff_hot).
- The same cell with its pull-up at 0.15/0.20 um draws 1.44 nA with the bit lines at VDD and 2.28 nA
  with them at 17 mV. Only both changes together bring the 256 cells near the 360 nA budget.

## Crossings and the header ramp, third session of 2026-12-23
`signoff run signoff/crossings.toml` runs the block benches, and the read deck without mismatch, at six
crossings that the specification's ranges allow and its corners leave out: ss at 1.08 V and 110 C,
ff at 1.32 V and -40 C, tt at 1.08 V and 110 C, tt at 1.32 V and -40 C, and ss cold and ff hot with the
resistor and capacitor corners reversed. Its rows are the targets of the architecture's block table.
Schematic with estimated wire loads; about 5 core-minutes for the blocks and 7 for the six reads.

The first run, on the header as it landed, missed two rows:
- header_drop: 32.9 mV at ss_hot and 23.1 mV at tt_low_hot against 20 mV. Hot, the current-limited
  pull-down had left the switch gate at 0.39 V 1.4 us after HDR_ON (0.61 V at 1.09 us), so the switch
  was not fully on when the 100 uA load came. Widening the switch from 32 to 56 um alone gave 26.7 mV.
- the SAE window of 1.5 to 2.5 ns after the word line: 2.68 ns at ss_hot and 1.35 ns at ff_cold. The
  window is the delay-chain budget at ss_cold and not a function; at every crossing the bit lines had
  split by more than 1.1 V when SAE rose and the read met 4 ns (below), so the row was replaced by the
  read rows.

| crossing | header drop, mV | ramp to 98%, ns | read access, ns | split at SAE, mV | read errors |
|---|---|---|---|---|---|
| ss_hot | 16.2 | 583 | 3.56 | 1107 | 0 |
| ff_cold | 8.4 | 184 | 1.51 | 1351 | 0 |
| tt_low_hot | 14.8 | 456 | 3.01 | 1106 | 0 |
| tt_high_cold | 9.0 | 226 | 1.72 | 1352 | 0 |
| ss_cold_rc_fast | 12.1 | 352 | 3.02 | 1108 | 0 |
| ff_hot_rc_slow | 11.0 | 336 | 1.98 | 1343 | 0 |

The header figures are those of the header with a gate finish and a 40 um switch, before the faster
pull-down below; the reads ran on the header and the macro before the hold was merged. Every other row
of the configuration (decoder delay, non-overlap, precharge recovery, read beta, write time, sense
delay) was met at every crossing in the first run.

Three forms of the header were then tried; per_header_ramp gave:

| header | corner | ramp to 98%, ns | dead time, ns | 10 to 90%, ns | drop, mV | rail dip, mV | gate above VDD, mV |
|---|---|---|---|---|---|---|---|
| five 0.15/10 um pull-downs, 32 um switch (landed) | tt | 429 | | | 11.5 | | |
| five pull-downs, gate finish, 40 um switch | tt | 322 | 188 | 133 | 11.5 | 39.2 | 46.6 |
| the same | ss_cold | 397 | 250 | 147 | 12.1 | 64.9 | 36.4 |
| the same | ff_hot | 298 | 154 | 144 | 10.9 | 7.2 | 55.2 |
| one 0.15/10 um pull-down, gate finish, 40 um switch | tt | 66 | 36 | 29.6 | 11.5 | 49.1 | 77.5 |
| the same | ss_cold | 86 | 51 | 35.4 | 12.1 | 72.7 | 58.4 |
| the same | ff_hot | 58 | 27 | 30.5 | 10.9 | 21.2 | 96.0 |
| one pull-down, 40 um switch, no gate finish | ss_hot | 166 | 63 | 91.2 | 16.2 | | |
| the same | ff_cold | 52 | 21 | 27.8 | 8.4 | | |

per_header_leak at ff_hot: off 125.6 nA and on 73.8 nA with the gate finish and 32 um switch, 134.7 and
75.3 nA with the 40 um switch, 123.8 and 46.6 nA without the finish. The finish was kept because the
ramp with it lasts 30 to 35 ns (10 to 90%) at every corner, against 28 to 91 ns without.

Power-up of the macro (`signoff sim signoff/humvert.toml powerup`, every corner, both samples), weight
and VDDA dip at the start of the ramp:

| header | runs through | weights | dip, mV |
|---|---|---|---|
| landed (last whole run) | 10 of 10 | 0.457 to 0.559 | |
| one pull-down, gate finish, 40 um switch | 9 of 10 (ss_cold sample 1 stopped at 205 ns) | 0.457 to 0.520 | 32 (ff_hot) to 142 (ss_cold) |
| five pull-downs, gate finish, 40 um switch | 7 of 10 (tt sample 2 and both ss_cold samples stopped at 436, 529 and 518 ns) | 0.488 to 0.590 | 25 (ff_hot) to 98 (sf_cold) |
| one pull-down, no finish, 40 um switch | 8 of 10 (ss_cold and sf_cold sample 2 stopped at 207 and 180 ns) | 0.438 to 0.504 | 33 (ff_hot) to 145 (ss_cold) |

No form that changes the ramp keeps every power-up run through, so the header stays as it landed and the
crossings' header_drop stands in signoff/pending.

Temperature sweeps of the macro (`signoff sim signoff/humvert.toml tempdrift`, both samples), cold, hot
and any in %:

| header | corner | sample 1 | sample 2 |
|---|---|---|---|
| landed, after the port change of the cell and core | tt | 11.3, 12.9, 25.4 | 8.6, 14.5, 23.4 |
| gate finish, 40 um switch | tt | stopped at 110 C (464 ns) | 6.6, 14.8, 21.5 |
| the same | ff_hot | stopped at 25 C (380 ns) | 8.2, 25.0, 30.5 |
| one pull-down, gate finish, 40 um switch | tt | 2.3, 12.9, 15.2 | 2.0, 10.2, 12.5 |
| the same | ff_hot | stopped at 25 C (169 ns) | stopped at -5 C (155 ns) |

The faster ramp halves the drift at tt, but it is not kept (above). Two ways of carrying a stopped ramp were tried by hand on the
deck of tt sample 1 with the 110 C ramp alone: trtol 1, and chgtol 1e-16 with trtol 7, both ran it
through. A deck that ran a stopped ramp once more at trtol 1 then gave figures for every run: tt sample 1
9.0, 15.6 and 25.8 and ff_hot sample 1 12.9, 20.3 and 29.7 with the five pull-downs, and ff_hot 8.6,
12.1 and 19.5 (sample 1) and 6.3, 10.5 and 16.0 (sample 2) with the present header, still twice the
limit of 8% there. The sign-off command voids every run in which ngspice printed an error, so those
runs carry no value, and the retry was taken out of the decks.

Bare cells (`benches/blocks/col_drift_cells.sp` with a 50 ns ramp through 10 ohm, seed 1) gave 2.3,
3.9 and 6.3% at tt and 2.7, 11.7 and 14.1% at ff, so the cell alone, on an ideal ramp as fast as the
header's, is already over 8% at ff. The same deck with VSSA held up by a 0.35/0.13 um diode during the
ramp (which gives the pull-down and access devices reverse body bias while the pull-up pair decides)
stopped in ngspice at tt and at ff and gave no figure.

## Reset under the hold
Under RST_N the controller drops SLEEP, raises DIS and pulls HDR_ON low on the same edge, so VDDP comes
back through puf_sleep while the drivers and the all-rows word lines are already asked for and
precharge is still clamped on (DR18). The reset_under_hold deck starts from the standby deck's hold
state (checkerboard by .ic, VSSA and VDDP at their hold guesses, ACLK high) and switches the three pins
together at 50 ns through 200 ohm with 100 ps edges, without the controller. DIS falls 1.28 us later,
SLEEP rises one 20 ns cycle after that, and the run ends at 1.6 us. Every figure is from the schematic
with estimated wire loads. `make reset-under-hold` makes the runs below: tt with two mismatch samples
(seeds 1 and 2), ss_cold and ff_hot without mismatch.

| figure | tt, sample 1 | tt, sample 2 | ss_cold | ff_hot |
|---|---|---|---|---|
| largest \|V\| of the 512 storage nodes as DIS falls, mV (discharge_max_mv) | 0.011 | 0.010 | 0.010 | 0.0035 |
| last node below 50 mV after DIS rises, ns (t_last_node_ns) | 3.16 | 3.10 | 5.15 | 2.27 |
| nodes still above 50 mV as DIS falls (stuck_nodes) | 0 | 0 | 0 | 0 |
| SLEEP fall to VDDP at 95% of VDD, ns (vddp_up_ns) | 2.86 | 2.89 | 4.67 | 2.20 |
| SLEEP fall to PCH_N at 95% of VDD, precharge off, ns (precharge_off_ns) | 2.96 | 2.96 | 4.95 | 2.26 |
| highest bit line while DIS is high, mV (bitline_max_mv) | 331 | 337 | 269 | 447 |
| peak current of the sleep switch, first 100 ns, mA (switch_peak_ma) | 3.48 | 3.44 | 1.73 | 4.69 |
| charge through the sleep switch, first 100 ns, pC (switch_charge_pc) | 4.33 | 4.24 | 3.37 | 5.42 |
| peak current from VDD, first 100 ns, mA (supply_peak_ma) | 3.67 | 3.64 | 1.87 | 4.91 |
| charge from VDD, first 100 ns, pC (supply_charge_pc) | 5.59 | 5.50 | 4.45 | 6.96 |
| VDDA as DIS falls, mV (vdda_end_mv) | -0.003 | -0.003 | -0.003 | 0.063 |
| run, wall seconds on a shared machine, one thread | 177 | 177 | 175 | 139 |

The nodes still discharge. Once VDDP has brought the word lines and drivers up, the whole array
collapses within about 0.4 ns (every node of both tt samples crossed 50 mV between 52.83 and 53.21 ns),
and every node is within 0.011 mV of VSS as DIS falls. The crossover is real but short. Precharge stays
on until PCH_N follows VDDP up, 2.3 to 5 ns after SLEEP falls, and until then precharge and the drivers
conduct together and the bit lines rise to 0.27 to 0.45 V. That is far shorter than the 100 ns
that DR18 allowed for, because VDDP reaches 95% in 2.2 to 4.7 ns here. The charge drawn in the first
100 ns (3.4 to 7.0 pC) includes the recharge of VDDP and its decoupling capacitor, and it was not split
further.

The first version of the deck had only KLU, as in the standby deck. Its runs at tt sample 2 and at
ss_cold stopped with 'timestep too small' at 52.1 and 53.2 ns, where the array collapses, and the deck
now sets chgtol 1e-18 and trtol 3. The runs of that version that went through (tt sample 1, ff_hot)
put the switch charge 56% and 7% away from the figures above and the ff_hot bit-line peak at 356 mV,
so they are not kept.

The ff_hot run of the first version was rerun by hand with its waveforms written out. It showed three
things that no figure above covers:
- As HDR_ON falls, the header gate rises and lifts VDDA through the ramp capacitor to 1.42 V, 100 mV
  above VDD, for about 1.5 ns before the array collapses.
- As DIS falls, WEN drops while the word lines are still high, and the bit lines and storage nodes
  are pulled to about -0.10 and -0.14 V. The nodes recover to within 10 mV of VSS in about 15 ns.
- When SLEEP rises again, VDDP is lifted to 1.367 V, 47 mV above VDD, and then decays with the switch off.

## Macro benches on the extracted core, 2026-12-23
puf_core is a layout leaf of signoff/humvert.toml, so these runs take the core's extraction (capacitance
only, Magic, through the sign-off command) with the other blocks as schematics. The estimated wire loads
are gone, and so are the two 0.2 fF storage-node capacitors of the cell schematic, which LVS cannot
match. The storage nodes are probed by their layout names (xr3c4_q). `signoff sim signoff/humvert.toml
BENCH --corner C`, both samples, about ten runs side by side on eight cores.

| run | result |
|---|---|
| powerup, the macro deck (macro pins, whole periphery) at trtol 3 | tt 0.422 and 0.465, ff_hot 0.457 and 0.492; both ss_cold runs stopped at 548 ns; VDDA dip 119 to 145 mV |
| the same at trtol 1 | sf_cold 0.453 and 0.496, fs_hot 0.508 and 0.500; ss_cold ran past 11.5 minutes and was stopped by hand |
| the same at trtol 3 with rshunt 1e12 | sample 1 stopped at ss_cold (564 ns) and at sf_cold (409 ns) |
| powerup on the header, footer, sleep switch and core alone, from the controller's discharge, trtol 1 (present deck) | tt 0.484 and 0.512, ss_cold 0.449 and 0.504, ff_hot 0.488 and 0.508, sf_cold 0.457 and 0.500, fs_hot 0.496 and 0.508; all ten through; VDDA dip 57, 93, none, 70 and 16 mV; about 3.5 minutes a run at tt and 5.5 at ss_cold |
| tempdrift on the same blocks at trtol 3 (present deck) | tt sample 2: 6.6, 18.8 and 25.0% (cold, hot, any); tt sample 1 and ss_cold sample 2 stopped in the -40 C ramp, ss_cold sample 1 in the -5 C ramp |
| the stopped tt sample 1 and ss_cold sample 2 by hand at chgtol 1e-16 with trtol 7, and at chgtol 1e-16 with trtol 3 | every one stopped again in the -40 C ramp, except tt at trtol 3, which was still running after 5 CPU-minutes and was stopped |
| read at ss_cold, chgtol 1e-16, trtol 7 | both operating points failed (singular matrix at a storage node, through gmin and source stepping) |
| the same with rshunt 1e12 (present deck) | access_ns 3.43 and 3.37, no read error, VDDP drop 3.28% (sample 1), VSSA rise 1.93 mV |
| read at ss_hot, no mismatch (`signoff sim signoff/crossings.toml read`) | access_ns 3.87 |
| standby at ff_hot | idd_ua 0.844 and 0.825; array 671 and 651 nA, periphery 28.5 and 28.2 nA, the rest 145 nA; VSSA 0.229 and 0.269 V; no storage node lost |
| noise at tt | 13.2% noise-unstable (estimate from .noise, one cell, unchanged by the extraction) |
| `signoff run signoff/puf_core.toml` | SIGNOFF PASS: DRC clean, LVS match (2,080 devices, 71 ports), core_powerup_hw 0.488 and 0.508 at tt, layout fault sa_input_gate_track caught by LVS, area 5,411.6 um2 |

The scoped power-up deck starts in the discharge state (word lines up, both drivers on, precharge off,
rail clamped), ends it in the controller's order and raises HDR_ON 20 ns later, and reads the states
1 ns before the controller's first word line would rise, 1.92 us after HDR_ON. Five ramps of the
temperature deck at trtol 1 would take about five times a power-up run, over the 12-minute limit at
every corner, so it keeps trtol 3 and its stops.

The whole sign-off run on a clean clone of 0f7ff16 (`env -u HOME bash .ci/run`, exit 0, 37.4 minutes,
216 core-minutes) repeated these figures: powerup 0.449 to 0.512 at every corner, read 3.43 and 3.37 ns,
standby 0.844 and 0.825 uA, core_powerup 0.488 and 0.508, the planted read and layout faults caught.
Four of its ten temperature runs finished: tt sample 2 6.6, 18.8 and 25.0%, ff_hot 10.9, 19.5 and 31.6%
and 9.4, 20.3 and 28.9%, fs_hot sample 1 14.8, 14.5 and 29.3% (cold, hot, any). Every sequence run
stopped in ngspice between 1.37 and 3.66 us or reached its limit, and both response runs reached theirs.
In signoff/crossings.toml every row but header_drop was met at every crossing.

Waveforms read for the review of these decks (the sign-off run's decks rerun by hand with wrdata):
- powerup at tt, sample 1: the word lines fall at 10 ns and pull every storage node to about -0.125 V
  through the access devices, with the bit lines still held at 0 V by the drivers; the nodes recover to
  about -0.05 V once precharge is on. VDDA reaches -138 mV at that edge, while the clamp holds it. After
  HDR_ON rises at 30 ns the switch gate rises to 1.253 V (53 mV above VDD, coupled through the long
  pull-down's gate), then falls, and VDDA dips to -57 mV at 150 ns before the switch conducts. VDDA
  rises from 200 to 600 ns and the cells resolve near 300 ns; the gate is at 8 mV by 1.9 us.
- standby at ff_hot, sample 1: VDDA 1.320 V, VSSA from its 0.230 V start to 0.2286 V, VDDP from 20 to
  18 mV, the word line and PCH_N under 20 uV, and the supply current 844 nA from 10 ns to the end.

## The cell that its pull-ups decide, 2026-12-24
The bitcell became pull-up 0.15/0.13 um, pull-down 1.50/0.13 um and access 0.30/0.13 um. These runs are
of the schematic.

### Bare cells
benches/blocks/col_drift_cells.sp (256 cells, ideal ramp through 10 ohm from 0 to 1.2 V in the time
given, so 25 ns is 20 ns from 10 to 90%), run by ngspice alone in a scratch folder with the corner's
mismatch library, trtol 1, cold, hot and any drift in %:

| pull-down / access, um | bit lines | ramp | seed | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|---|
| 1.50 / 0.30 | VDD | 25 ns | 1 | 1.6, 2.3, 3.9 | 1.2, 2.0, 3.1 | 3.9, 3.1, 6.6 | 2.3, 2.3, 4.7 | 2.0, 3.1, 4.3 |
| 1.50 / 0.30 | VDD | 25 ns | 2 | 1.2, 0.8, 1.6 | 0.4, 1.6, 2.0 | 0.8, 1.6, 2.3 | 0.8, 1.2, 2.0 | 0.8, 1.2, 2.0 |
| 1.50 / 0.30 | VDD | 15 ns | 1 and 2 | | | 2.7, 3.1, 6.3 and 2.3, 0.8, 3.1 | | |
| 1.50 / 0.45 | VDD | 15 and 25 ns | 1 | | | 2.0, 4.3, 6.3 and 3.9, 2.7, 6.3 | | |
| 1.00 / 0.30 | VDD | 15 ns | 1 and 2 | | | 3.5, 3.1, 6.3 and 2.0, 2.0, 3.5 | | |
| 1.50 / 0.30 | VSS | 25 ns | 1 | 1.6, 3.1, 4.7 | 1.2, 2.0, 3.1 | 3.5, 2.3, 5.9 | 2.3, 2.3, 4.7 | 2.0, 3.1, 5.1 |

A wider access device again changed no figure at ff, and at 15 ns the 1.00 um pull-down did as well as
the 1.50 um one. The 1.50 um pull-down was kept because it holds 6.6% at ff on the slower 25 ns ramp,
where the 1.00 um one had given 7.4% on a 20 ns ramp and 8.2% on 25 ns. ff on seed 1 stays near 6% at
every ramp tried, about 1% above the design target of 5%, with a cold share (2.7 to 3.9%) that the
pull-ups carry alone. Bit lines at VSS instead of VDD during the ramp gave about the same drift.

### Column benches on the new cell
`signoff sim signoff/humvert.toml BENCH --corner C --schematic`, no mismatch:

| bench | figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| col_read | read beta | 5 | 5 | 5 | 5 | 5 |
| col_read | access with SAE fixed, ns (1 / 0) | 1.83 / 1.88 | 2.02 / 2.10 | 1.77 / 1.81 | 1.91 / 1.98 | 1.82 / 1.85 |
| col_write | cell flip, ns | 0.31 | 0.49 | 0.26 | 0.48 | 0.25 |
| col_write | read bump, mV (no flips) | 46 | 31 | 68 | 34 | 62 |
| col_precharge | recovery to 50 mV of VDD, ns | 0.28 | 0.41 | 0.21 | 0.29 | 0.29 |
| col_sa_offset | kick-back, mV | 175 | 140 | 207 | 144 | 205 |
| noise (stretch, estimate from .noise) | unstable % | 10.2 | 8.7 | 11.7 | 9.0 | 11.6 |

The write at sf_cold flips the cell in 0.48 ns against 2 ns, and the read bump fell from 118 to 220 mV to
31 to 68 mV with read beta 5. The noise deck repeated the first cut's sizes in its half cell and gave
the first cut's figures until its sizes were brought to the new cell.

### Header forms
Block bench per_header_ramp (1.7 pF, the largest charge the array drew in the power-up deck, 2.27 pC at
ff_hot on an ideal ramp) and the power-up deck on the schematic core. Each form kept the one before
unless said.

| form | change | ramp 10 to 90%, ns | dip, mV |
|---|---|---|---|
| landed | five 0.15/10 um pull-downs in series, 96 fF, 32/0.3 um switch | 230 to 280 (power-up deck, 2026-12-24) | 54 (tt, extracted) to 209 (ss_cold, schematic) |
| A | 0.15/0.3 um current source under a 24/0.13 um switch, 150 fF, 0.5 um clamp held until the switch conducts | 4.7 at tt | 30 |
| A2 | 0.15/1 um source, 294 fF | tt 17.4, ss 24.6, ff 15.0 | 23 |
| B | sense copy of the switch, weak pull-down behind a shield, 1.5 um clamp | tt 18.2, ss 25.6, ff 15.7 | 6.5 to 8 |
| C | 0.3/2 um source, 230 fF (power-up deck, 10 of 10 through) | tt 14.5, ss 19.0, ff 13.7, sf 14.8, fs 16.3 | |
| D | 32/0.2 um switch | tt 14.5, ss 19.2, ff 13.8, sf 15.0, fs 16.3 | |
| E | 220 fF | tt 13.9, ss 18.4, ff 13.3, sf 14.4, fs 15.6 | |
| F, kept | 1.5/0.2 um gate pull-up, slow clamp driver, so the gate sags at most 103 mV while the clamp empties the rail | see below | 5.7 to 10.1 |

A sweep of the source size (tt, ss, ff, ss_hot, ff_cold in ns) gave 20.8, 34.9, 15.8, 39.6, 12.1 for
0.15/0.3 um, 18.3, 25.8, 15.8, 35.5, 10.4 for 0.15/1 um and 17.0, 21.7, 15.8, 33.1, 9.6 for 0.3/2 um.

per_header_ramp with form F (`signoff sim`, humvert.toml at the macro corners, crossings.toml at the
crossings, no mismatch):

| corner | 10 to 90%, ns | to 98%, ns | drop at 100 uA, mV |
|---|---|---|---|
| tt | 12.9 | 24.0 | 9.9 |
| ss_cold | 16.0 | 31.7 | 11.1 |
| ff_hot | 12.2 | 21.1 | 8.8 |
| sf_cold | 13.1 | 25.3 | 9.4 |
| fs_hot | 14.4 | 25.7 | 10.5 |
| ss_hot | 24.7 | 45.8 | 14.0 |
| ff_cold | 7.3 | 13.6 | 7.0 |
| tt_low_hot | 19.3 | 35.1 | 12.5 |
| tt_high_cold | 9.1 | 17.1 | 7.9 |
| ss_cold_rc_fast | 13.4 | 26.9 | 11.1 |
| ff_hot_rc_slow | 14.5 | 24.8 | 8.8 |

The rail stays under 0.04 mV 200 ns after HDR_ON falls everywhere. The header and its clamp logic draw
24.1 nA at ff_hot with the header on (per_header_leak), against about 45 nA before, and 89 nA with it
off. At ss_hot, ff_cold and tt_high_cold the ramp leaves the window of 12 to 20 ns: every MOS current
source tried (NMOS lengths of 0.13 to 2 um, PMOS sources, mirrored references, a diode stack) moved by
a factor of 2.2 to 5 between ss_hot and ff_cold, against the window's 1.67.

### Power-up and drift on the extracted core
`signoff sim signoff/humvert.toml powerup --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 2` and the
same for tempdrift, on commit d822885 with the drawn core of the new cell, from the idle operating point.
Sample 1 and 2, or the range of both:

| corner | hw | ramp 10 to 90%, ns | to 98%, ns | dip, mV | start, largest node, mV | drift cold, hot, any, % (sample 1; sample 2) | run, minutes (powerup, tempdrift) |
|---|---|---|---|---|---|---|---|
| tt | 0.516 to 0.535 | 13.3 | 23.5 | 8.0 | 0.22 | 1.2 to 3.1, 3.1 to 3.5, 4.3 to 6.6 | 2.1, 5.0 |
| ss_cold | 0.512 to 0.543 | 17.8 to 18.0 | 32.5 | 7.8 | 0.12 | 0.8 to 1.6, 2.7 to 3.5, 3.9 to 4.3 | 3.0, 6.1 |
| ff_hot | 0.469 to 0.535 | 12.5 to 12.6 | 20.6 | 8.5 | 0.87 | 1.6, 1.2, 2.7; 3.5, 5.1, 8.6 | 1.7, 4.3 |
| sf_cold | 0.492 to 0.523 | 13.7 to 13.9 | 24.9 | 8.2 | 0.03 | 1.2 to 3.9, 0.8 to 3.9, 2.0 to 7.0 | 2.2, 5.5 |
| fs_hot | 0.484 to 0.566 | 14.8 to 14.9 | 25.1 | 8.3 | 0.42 | 2.0 to 3.9, 3.1 to 3.5, 5.1 to 7.4 | 1.6, 5.2 |

Every run went through. The mean |q - qb| at HDR_ON's rise was 3 to 121 uV, and the inrush from VDD 0.22
to 0.34 mA. drift_cold and drift_hot are met at every corner and seed; drift_any misses at ff_hot on
sample 2 with 22 cells (8.6%), where 9 cells differ at -40 C and 13 at 110 C. The same deck on the schematic
core with seed 2 at ff_hot (ngspice alone, 1.2 V) gave 2.3, 2.3 and 4.7%; the extraction orders the
devices differently, so seed 2 draws other values there, and the two are not the same cells.

### Attempts at drift_any
| attempt | cell | ramp, 10 to 90% | worst any, % | run |
|---|---|---|---|---|
| 1 | first cut, 0.30/0.13 um pull-down, 0.15/0.13 um access | about 400 ns | 31.6 (ff_hot), six of ten runs stopped | whole sign-off run of 2026-12-23, extracted |
| 2 | 1.50/0.13 um pull-down, 0.30/0.13 um access | 230 to 280 ns, the landed header | 16.8 at tt, seed 1 | tempdrift with the idle start, schematic core, ngspice alone, 2026-12-24 |
| 3 | the same | 12.5 to 18 ns, header form F | 8.6 at ff_hot, sample 2; 7.4 and under elsewhere | the table above, extracted |

The cold share at ff (1.6 to 3.9%) comes from cells that the pull-ups alone decide differently at -40 C,
which no NMOS area or ramp moved on bare cells, and the bare cells at ff sat near 6% on seed 1 at every
ramp from 12 to 20 ns.

### Hold on the new cell
`signoff sim signoff/humvert.toml per_hold_op --corner C --samples 2` on the extracted core (20 ms
transient, about 2.8 minutes a run), and standby and read at their corners:

| corner | VSSA, V | VDDA - VSSA, V | cells kept | least margin, mV |
|---|---|---|---|---|
| tt | 0.214 to 0.216 | 0.984 to 0.986 | 256, 256 | 475 |
| ss_cold | 0.228 to 0.231 | 0.849 to 0.852 | 256, 256 | 415 |
| ff_hot | 0.633 to 0.640 | 0.680 to 0.687 | 256, 256 | 340 to 343 |
| sf_cold | 0.216 to 0.219 | 0.861 to 0.864 | 256, 256 | 415 |
| fs_hot | 0.444 | 0.875 to 0.876 | 256, 256 | 438 |

- standby at ff_hot, extracted core, with header form F: 0.691 and 0.705 uA (array 594 to 605 nA,
  periphery 28 nA, the rest 68 to 72 nA), no storage node lost. With the landed header it had been 0.781
  and 0.790 uA.
- per_standby at ff_hot (schematic, it reads device currents), nA, samples 1 to 2: cells 612 to 614, of
  which 161 into the low bit lines; bit-line loads 15 (drivers; sense-amplifier inputs 0.0006); sleep
  switch and clamps 29; header 16 to 17 and always-on buffers 47; footer 3; total 708 to 709.
- read at ss_cold, extracted core: 3.13 and 3.18 ns, read_errors 0, VDDP drop 3.4%, VSSA rise 2.1 mV.

One cell at ff_hot (col_cell_hold, ngspice alone), nA from VDDA against VSSA and the bit lines:

| VSSA, V | bit lines at 17 mV | at VSSA | at VDD |
|---|---|---|---|
| 0.25 | 5.26 | 4.45 | 4.45 |
| 0.40 | 3.87 | 3.06 | 3.06 |
| 0.60 | 2.82 | 2.00 | 2.00 |

Bit lines at VDD would cost about 4.3 nA in each of the 32 sense-amplifier inputs and 0.96 nA in each
driver leg at ff_hot (single-device operating points, not committed), and need a precharge rail on VDD,
so the bit lines stay low in the hold.

### Crossings
`signoff sim signoff/crossings.toml tempdrift` and `powerup` at the six crossings with two samples,
extracted core, at each crossing's supply. Drift cold, hot and any in %, the range of both samples:

| crossing | cold | hot | any |
|---|---|---|---|
| ss_hot (1.08 V) | 0.4 to 1.6 | 3.1 to 3.9 | 4.3 to 4.7 |
| ff_cold (1.32 V) | 2.0 to 2.7 | 1.2 to 5.1 | 3.1 to 7.8 |
| tt_low_hot (1.08 V) | 0.4 to 2.3 | 3.1 | 3.5 to 5.5 |
| tt_high_cold (1.32 V) | 1.6 to 3.9 | 2.7 to 4.3 | 3.9 to 7.8 |
| ss_cold_rc_fast (1.08 V) | 0.8 to 1.2 | 3.1 to 3.5 | 4.3 |
| ff_hot_rc_slow (1.32 V) | 1.6 to 3.1 | 1.2 to 5.1 | 2.7 to 8.2 |

As at ff_hot, the one run over 8% is the ff process on sample 2.

Power-up at the crossings (order ss_hot, ff_cold, tt_low_hot, tt_high_cold, ss_cold_rc_fast,
ff_hot_rc_slow): hw 0.523 to 0.559, 0.484 to 0.535, 0.492 to 0.559, 0.496 to 0.527, 0.516 to 0.543 and
0.473 to 0.535; ramp 25.9, 7.5, 19.9, 9.4, 15.1 and 15.0 ns; dip 6.1, 11.0, 6.6, 9.8, 7.6 and 8.7 mV.
Every run went through.

### Reset under the hold on the new hold
`make reset-under-hold` on commit 2ec3c2a and later (extracted core, the new cell, header and footer,
HOLD_EN falling with SLEEP): tt with both samples, ss_cold and ff_hot without mismatch.

| figure | tt, samples 1 and 2 | ss_cold | ff_hot |
|---|---|---|---|
| largest \|V\| of the 512 storage nodes as DIS falls, mV | 0.013, 0.014 | 0.012 | 0.008 |
| last node below 50 mV after DIS rises, ns | 3.81 to 3.83 | 6.27 | 2.88 |
| nodes still above 50 mV as DIS falls | 0 | 0 | 0 |
| SLEEP fall to VDDP at 95% of VDD, ns | 2.95 to 2.97 | 4.83 | 2.27 |
| SLEEP fall to precharge off, ns | 2.97 to 2.99 | 4.93 | 2.28 |
| highest bit line while precharge and drivers overlap, mV | 430 to 445 | 423 | 539 |
| peak current of the sleep switch, first 100 ns, mA | 3.40 to 3.42 | 1.63 | 4.79 |
| charge from VDD, first 100 ns, pC | 8.57 to 8.58 | 7.02 | 10.9 |

The nodes still discharge, and the crossover as VDDP returns lasts 2.3 to 4.9 ns, as before. The bit
lines rise higher in it than with the first cut (270 to 450 mV then), and the charge drawn is larger,
because the 1.50 um pull-downs and the thick-oxide footer add capacitance to recharge.

### Waveform read, power-up at ff_hot
The deck that `signoff sim` wrote for powerup at ff_hot sample 1 (extracted core) was rerun with
wrdata on VDDA, HDR_ON, VSSA, VDDP, bl0 and two cells. HDR_ON rises at 10 ns, VDDA dips to -7.8 mV at
12 ns and rises through 0.43 V at 20 ns to 1.275 V at 30 ns; both cells have resolved by 25 ns (q 0.833 V,
qb 0.6 mV). VSSA stays under 0.4 mV. With the periphery asleep VDDP drifts from 5 to 27 mV and bl0 from
2 to 68 mV during the ramp and the first 40 ns, fed by the cells through the access devices, and then
relaxes to 36 mV; when SLEEP falls at 1.75 us VDDP and bl0 reach 1.32 V within 10 ns, with the cells
unmoved. No other bench's waveform was read this session.

### Waveforms read for the review of 2026-12-24
Decks that the whole sign-off run of 823785e wrote, rerun by ngspice alone with wrdata:
- tempdrift at ff_hot sample 2, 110 C only: HDR_ON at 10 ns, VDDA through 0.43 V at 22 ns and at 1.198 V
  by 40 ns; two cells split at 20 to 22 ns and are at the rails by 25 ns, so the states read at 500 ns
  are settled; 476 time points.
- per_hold_op at ss_cold sample 1: VSSA falls from its 0.25 V start to 0.2314 V within about 1 ms and
  stays there to 20 ms; the held cells follow VSSA on their low node and VDDA on their high node. VDDP
  still drifts down (20 to 16 mV), which no figure depends on.
- per_header_ramp at ss_hot (crossings): the gate falls about 0.35 V in 15 ns before ON rises and the
  clamp lets go at 115 ns, VDDA ramps at about 59 uA from VDD and reaches 1.076 V at 150 ns; with 100 uA
  drawn it sits at 1.066 V; when HDR_ON falls the gate rises within 5 ns and lifts VDDA to 1.169 V, 89 mV
  above VDD, until the clamp empties the rail by 1.85 us.

## Controller bench, flow and hold current, 2026-12-24
Runs of the RTL of this commit, outside a whole sign-off run.

- `signoff sim signoff/humvert.toml logic`: the controller testbench around the array model passed 26
  of 26 cases (failures = 0), and the Icarus reset test asserted RST_N in all 12 states of the
  sequencer in 35 trials, with no output bit ever unknown from the first RST_N onward
  (unknown_outputs = 0). The run takes about 2 s. The planted logic fault, which leaves SCAN_OUT out
  of the reset branch, gave unknown_outputs = 2 and failures = 2 (reset_in_every_state and
  no_x_after_reset) in the sign-off command's own fault run on a copy.
- `tclsh flow/run.tcl` (the flow bench's command): the kit's stock OpenROAD flow placed and routed the
  controller in 2.6 minutes on two threads, 733 cells (80 flip-flops, the access-gate latch and 43
  hold buffers) on a 196 um square die. Violations 0 (detailed-route DRC, antenna, slew, capacitance
  and fanout at both corners, and the KLayout DRC deck outside its 15 chip-level density rules, which
  are left to the chip's fill). Setup slack 0.000 ns at slow and fast, hold slack 0.371 ns at slow
  and 0.097 ns at fast, each timed with one corner's Liberty loaded and a 5% derate. The setup
  figures are those of the access-gate latch, which borrows and which OpenSTA then counts at zero;
  9.36 ns (slow) and 9.67 ns (fast) of its borrow limit are left, and the worst flip-flop path has
  8.8 ns at slow.
- `make ctrl-hold`: the flow's mapped netlist on transistors at ff_hot (mos_ff, 1.32 V, 110 C) in the
  hold draws 14.57 uA from its supply with CLK stopped low. The hold state was reached by a
  gate-level Icarus run of the same netlist through reset and one use (hold at 9.92 us), whose
  register and latch values set the initial conditions of a 200 ns ngspice run; the deck checks 35
  pins and state bits. Before ROW was returned to 0 in the hold the same run gave 14.86 uA. With CLK
  stopped high the flip-flops hold their state in their other latch, which was not run.

## Model, 2026-12-24
`signoff sim signoff/humvert.toml model --corner tt --samples 2` on 19fb521 (the model of f742289 with
its life curves), run folders build/signoff/lead-model. Every figure below comes from the model, fed
by the extracted core's draws, one bare puf_bitcell's sensitivities, .noise on a half cell and the hold
transient; agreement compares it with a ramp of the extracted core on transistors.

| figure | sample 1 | sample 2 |
|---|---|---|
| agreement_pct | 94.53 (242 of 256) | 96.48 (247) |
| agreement_wrong_sign_pct, agreement_other_seed_pct | 32.81, 51.17 | 32.81, 53.52 |
| wb_rise low, mid, high, points | -0.17, -0.97, -3.35 | -0.14, -0.83, -2.91 |
| nowb_rise low, mid, high, points | 0.17, 1.05, 4.73 | 0.14, 0.89, 3.95 |
| intra_distance_pct at time zero (estimate) | 7.43 | 6.73 |
| noise sigma, mV | 5.81 | 5.81 |
| NBTI shift low, mid, high after ten years at 0.98 V, mV | 0.10, 0.62, 2.47 | 0.10, 0.62, 2.47 |
| stream_errors, held_errors | 0, 0 | 0, 0 |

The bench took about 5 minutes a sample, 2.8 of them in the 20 ms hold transient. The life curves of
aging.png come from the "life" lines of sample 1. On a copy with the planted cell fault (a pull-up
width slip in the bare cell only) agreement fell to 83.2 and 83.6% (run of f742289 on a copy).

### Attempts at model_agreement
Each attempt changed only how the sensitivities are taken or summed, never from the compared ramp.
The first seven ran at tt on both samples or on 128 bare cells with their own draws; of attempts 3 to 7
only the outcome was kept.

1. Small-signal sensitivities of delvto and factuo alone (0.5 mV and 5e-4 nudges, the split read where
   the left pull-up's nudge has grown it to 5 mV): 118 of 128 bare cells.
2. The same with the width and length draws added (the version that stands): 125 of 128 bare cells,
   242 and 247 of 256 on the core.
3. A lumped node capacitance on the bare cell's storage nodes, as the extraction gives: no consistent
   gain.
4. The bare cell's supply impedance scaled to one cell's share of the core's ramp: no consistent gain.
5. A finer time step in the sensitivity deck: no consistent gain.
6. A systematic per-cell term from a mismatch-free run of the extracted core: no consistent gain.
7. An exponential term for the access devices: 244 on the core's sample 1, but worse on the bare cells,
   so not kept.
8. A neighbour-coupling term: no consistent gain.
9. Balance-based sensitivities: each parameter nudged by one sigma of its own kit mismatch in both
   signs, and the left pull-up delvto that brings the bare cell back to balance found by bisection to
   0.05 mV; the sensitivity is the central difference (build/signoff/helper-model-balance). 242 and
   247, the same cells missed; the sensitivity deck took 0.8 instead of 0.2 minutes.
10. Attempt 9 with a square term per parameter from the same two balances, because the balances are
    lopsided (-4.68 and +7.06 mV for access delvto, whose off-state leakage is exponential): its error
    against bare cells with each cell's exact draws fell from 3.2 to 1.8 mV rms, and it gave 241 and 250
    (build/signoff/helper-model-quad); not kept, because sample 1 fell.

Two diagnostics bound what a one-cell model can reach. The bare cell run with each core cell's exact
draws, on the 81 cells of sample 1 within 10 mV of zero, missed 11 of them against the ramp, so even a
perfect one-cell model matches at most about 245 of 256 on sample 1 and 248 on sample 2. Adding one
extracted cell's junction areas, wiring capacitance and two-finger pull-downs to the bare cell moved
its balances by 0.85 mV rms with the same 11 misses. On sample 1 all 10 misses with a strong neighbour
(about 170 aF to a neighbour's storage node) are pushed toward the ramp's state, but a two-cell run at
the extracted 0.14 fF gives only about 1.25 mV, and a term of that size does not help (241 and 248).

## Whole sign-off run of 2026-12-24 on 02e1099
`env -u HOME CI=true bash .ci/run` on a clean clone, exit 0 in 65.0 minutes (doc/cpu.md). puf_core gave
SIGNOFF PASS (core_powerup_hw 0.477 to 0.555), crossings SIGNOFF OPEN with 16 of 17 rows
(crossing_drift_any 8.20% at ff_hot_rc_slow sample 2) and humvert SIGNOFF OPEN with 20 of 28 rows. The
transistor rows gave the same figures as the runs recorded above for the same seeds, and the model
gave at tt the figures of the section "Model, 2026-12-24". Over the five corners and both samples the
model gave:

- hold VDDA - VSSA 0.68 V (ff_hot) to 0.99 V (tt), and noise sigma 3.53 mV (ss_cold) to 8.41 mV
  (ff_hot);
- wb_rise from -4.88 points (fs_hot, high) to -0.03 points (sf_cold and ss_cold, low), and nowb_rise
  from 0.03 to 7.00 points, so every aging row is met at every corner;
- stream_errors 0 and held_errors 0 on every run;
- model steps of 0.1 minutes (draws), 0.2 (sensitivities) and 2.4 to 2.9 (hold), and 1.8 for the core's
  ramp at tt.

The planted faults sae_chain_twice and scan_out_reset_dropped were caught. The sign-off command did not
simulate bitcell_pull_up_width, because model_agreement already fails without it. The flow bench gave
the figures of the section "Controller bench, flow and hold current, 2026-12-24", and power of 344.71 uW
at slow and 535.10 uW at fast (OpenSTA, input activity 0.1). `make ctrl-hold` gave 14.570 uA.

## Power-up after a discharge, 2026-12-24
`signoff sim signoff/humvert.toml discharge_ramp --corner C --samples 2 -j 2 --at vdd=1.2` at each of
the five corners, the macro with the extracted core and every other block as a schematic, each control
from an sg13g2_buf_2 on VDD and each Q into an sg13g2_buf_1 and 5 fF. The deck starts from the operating
point of the discharge, lowers DIS on a CLK edge and raises SLEEP and HDR_ON on the next, as the
controller does at the end of a discharge when PWRUP is already high. Runs 0 to 2 ramp that way at -40,
25 and 110 C, run 3 from the idle operating point at 25 C, and run 4 as run 1 with HDR_ON 3 us later.
The tt figures come from a first version of the deck that also ramped from idle at -40 and 110 C; its
runs 0 to 2 and the comparisons below are the same. The deck that the sign-off runs now leaves out the ramp
at -40 C for CPU time (doc/cpu.md). No run's worst_pct came from -40 C, and the four-ramp deck, run by hand at
the five corners on both samples with ten runs side by side (15 to 18 CPU-minutes and 18 to 23 minutes
of wall time a run), gave the same worst_pct and repeat_bits as below.

| corner | sample | worst_pct | after_cold_pct | after_hot_pct | cold_after_idle_pct | hot_after_idle_pct | same_25_bits | repeat_bits | start_mv | split_mv | split_late_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 8.59 | 2.73 | 7.42 | 3.91 | 8.59 | 7 | 24 | -95.8 | 1.19 | 6.37 |
| tt | 2 | 8.20 | 2.73 | 8.20 | 2.73 | 8.20 | 4 | 30 | -98.3 | 1.17 | 6.43 |
| ss_cold | 1 | 3.91 | 0.39 | 3.91 | 2.73 | 3.13 | 8 | 9 | -92.1 | 1.18 | 2.01 |
| ss_cold | 2 | 3.13 | 0.00 | 2.34 | 1.56 | 3.13 | 4 | 12 | -94.1 | 1.19 | 2.02 |
| ff_hot | 1 | 11.72 | 5.47 | 8.20 | 5.86 | 11.72 | 15 | 16 | -91.1 | 2.54 | 4.56 |
| ff_hot | 2 | 13.67 | 5.47 | 8.20 | 3.13 | 13.67 | 22 | 24 | -93.1 | 2.49 | 6.21 |
| sf_cold | 1 | 5.47 | 3.13 | 5.47 | 5.08 | 5.08 | 7 | 18 | -100.4 | 1.30 | 7.97 |
| sf_cold | 2 | 5.47 | 1.56 | 5.47 | 2.73 | 5.08 | 5 | 18 | -103.0 | 1.26 | 8.55 |
| fs_hot | 1 | 10.94 | 3.52 | 8.59 | 4.30 | 10.94 | 8 | 24 | -90.4 | 1.32 | 6.43 |
| fs_hot | 2 | 14.45 | 3.13 | 10.55 | 3.13 | 14.45 | 12 | 36 | -92.6 | 1.28 | 7.52 |

The percentages are of 256 cells against 25 C: after_* with both ramps on the first idle edge,
*_after_idle with the ramp at -40 or 110 C on that edge and the 25 C ramp from idle. same_25_bits is
the ramp on the first idle edge against the ramp from idle, both at 25 C, and repeat_bits the ramp 3 us
later against the one on the edge. start_mv is the mean storage node and split_mv the mean |q - qb| at
HDR_ON on the first idle edge at 25 C, split_late_mv the same 3 us later. In the first version at tt,
the ramps from idle at -40 and 110 C gave 1.6 to 2.0% and 3.1 to 5.9% against the 25 C ramp from idle,
and against the 25 C ramp on the first idle edge 1.6 to 2.3% and 3.9 to 7.0%.

Each run took 17 to 21 CPU-minutes (18 to 23 minutes of wall time with eight runs side by side),
slowest at ss_cold; one ramp of the macro costs about 4 CPU-minutes at tt, most of it device loading
(183 s of 214 s in one ramp at tt under `rusage all`, 1,687 time points, 4,810 iterations).

### Bare cells after a word-line fall
256 bare puf_bitcell cells (seed 1, in decks written for the study and not kept), ideal 15 ns
rail ramp through 10 ohm, bit lines held at 0 V through 2 kohm, the word line falling linearly from
1.2 V, the ramp 20 ns after the fall ends, at tt, ff and fs and -40, 25 and 110 C. Cells that differ
from 25 C (110 C, -40 C):

| start | tt | ff | fs | nodes at the ramp, 25 C |
|---|---|---|---|---|
| from rest, every node at 0 V | 7, 4 | 7, 8 | 9, 3 | 0 |
| fall of 0.1 ns | 27, 9 | 5, 18 | 20, 23 | -186 mV at tt |
| fall of 20 ns | 7, 6 | 8, 5 | 8, 6 | -38 to -45 mV |

On 64 cells at tt, a ramp 3 us after the fall differed from a ramp 20 ns after it in 4, 7 and 3 cells
(-40, 25, 110 C) for the 0.1 ns fall, and in 0 to 2 cells for falls of 20 ns, 200 ns and 1 us, whose
mean split stayed at 1.1 to 1.3 mV. doc/failures.md draws the conclusion.

## Read deck's ACLK-to-Q and the flow's Q constraint, 2026-12-24
The read deck now drives the timer through the macro's ACLK input buffer and prints aclk_to_q_ns, from
ACLK falling at the pin to the last Q crossing half the rail after its output buffer. The buffer moved
access_ns at ss_cold sample 1 from 3.1844 to 3.1848 ns and added 93 ps to ACLK-to-Q.

| run | access_ns | aclk_to_q_ns |
|---|---|---|
| `signoff sim signoff/humvert.toml read --corner ss_cold`, samples 1 and 2 | 3.185, 3.128 | 5.386, 5.346 |
| `signoff sim signoff/humvert.toml read --corner tt`, samples 1 and 2 | 2.304, 2.270 | 3.748, 3.734 |
| `signoff sim signoff/crossings.toml read --corner ss_hot` (ss, 1.08 V, 110 C, no mismatch) | 3.628 | 5.893 |
| the ss_hot deck by hand with the mismatch models, seeds 1 and 2 | 3.712, 3.648 | 5.970, 5.929 |
| ss_cold_rc_fast, tt_low_hot, ff_hot_rc_slow, ff_cold, tt_high_cold crossings | 1.502 to 3.109 | 2.465 to 5.309 |

Q's max input delay in flow/puf_ctrl.sdc went from 5.0 to 6.0 ns. `tclsh flow/run.tcl` with it gave
0 violations, setup slack 0.000 at slow and fast (the latch borrows, 9.361 and 9.674 ns of its limit
left), hold slack 0.369 and 0.096 ns, and 345.07 and 535.59 uW. OpenSTA's report_checks from Q on that
run's 6_final.odb and 6_final.spef gave 2.322 ns (slow, Q[15]) and 3.258 ns (fast). With the old 5.0 ns
the same report gave 3.174 and 4.220 ns, so the datasheet's earlier 8.8 ns for the worst flip-flop path
left the Q paths out.

## Whole sign-off run of 2026-12-24 on 2c6fe84
`env -u HOME CI=true bash .ci/run` on a clean clone, exit 0 in 123.6 minutes (doc/cpu.md), over CI's 120.
puf_core gave SIGNOFF PASS, crossings SIGNOFF OPEN with 16 of 17 rows (crossing_drift_any 8.20% at
ff_hot_rc_slow sample 2) and humvert SIGNOFF OPEN with 20 of 30 rows. discharge_ramp gave at every corner
and sample the figures of the runs by hand above (worst_pct 3.125 to 14.453, repeat_bits 9 to 36). The
other transistor and model rows gave the figures of the earlier whole runs. The flow bench gave 0
violations, hold slack 0.369 and 0.096 ns, and `make ctrl-hold` 14.509 uA, with Q's new max input delay.
The planted faults sae_chain_twice and scan_out_reset_dropped were caught; bitcell_pull_up_width was not
simulated, because model_agreement misses without it.

## Waveforms read for the review of 2026-12-24, late
- discharge_ramp at tt, sample 1, 25 C, ramp on the first idle edge (the run's deck cut to that ramp,
  with wrdata): DIS falls at 170.2 ns, WL0 is at 0.22 V at 171 ns and down by 172 ns, BL0 dips to -0.18 V
  and precharge lifts it to 1.2 V by 172 ns. r0c0 sits at -183 and -189 mV (q, qb) and r5c7 at -78 and
  -80 mV from 172 ns to HDR_ON at 190.5 ns. VDDA reaches 0.27 V at 200 ns, 0.89 V at 210 ns and 1.2 V by
  250 ns, r0c0 resolves to 1 and r5c7 to 0 by 210 ns, and the bit lines fall from 1.2 to 0.45 V over
  195 to 210 ns. The run printed start_mv -95.84 and split_mv 1.195, as in the table above.
- read at ss_cold, sample 1 (the deck with wrdata): ACLK falls at 10.05 ns, WL0 rises through half the
  rail at 12.08 ns, SAE at 14.07 ns, sense0 and Q0 at 14.99 and 15.15 ns, sense15 and Q15 at 15.23 and
  15.40 ns; in the second read ACLK falls at 30.05 ns and WL1 rises at 32.04 ns. The run printed
  access_ns 3.18484 and aclk_to_q_ns 5.38597.

## Parked word lines, 2026-12-25
### Bare cells and the shape of the fall
The same 256 bare cells as above (seed 1, ideal 15 ns rail ramp through 10 ohm, bit lines held at 0 V
through 2 kohm, the ramp 20 ns after the fall ends), at tt, fs and ff. Cells that differ: each shape at
-40 and 110 C against its own 25 C ramp, then each shape's 25 C ramp against the 25 C ramp from rest,
and the mean |q - qb| at the ramp at 25 C.

| fall | tt | fs | ff | against rest at 25 C (tt, fs, ff) | mean split at 25 C, mV |
|---|---|---|---|---|---|
| linear, 2 ns | 6, 5 | 5, 10 | 5, 4 | 12, 13, 16 | 1.2 to 3.2 |
| linear, 5 ns | 6, 3 | 6, 5 | 4, 3 | 16, 15, 16 | 2.0 to 2.4 |
| exponential, 4 ns | 3, 3 | 3, 7 | 4, 6 | 20, 20, 18 | 3.2 to 3.4 |
| exponential, 10 ns | 4, 6 | 5, 8 | 5, 12 | 17, 15, 14 | 2.2 |
| 10 ns to a floor of 0.35 V, step to 0 V at 40 ns | 15, 8 | 11, 5 | 7, 7 | 4, 0, 3 | 0.2 to 0.6 |
| 10 ns to a floor of 0.45 V, step to 0 V at 40 ns | 2, 6 | 4, 5 | 4, 7 | 1, 3, 7 | 0.4 to 0.8 |

A 16 by 16 array of bare cells on the new decoder (circuits/puf_rowdec.sp, seed 1, bit lines held at 0 V
through 2 kohm and 40 fF, DIS and WLE high to 140 ns, WL_PARK high from 100 to 160 ns, the rail ramp at
160 ns), against the same deck with DIS, WLE and WL_PARK low. Cells that differ between the two starts
at the same temperature (-40, 25, 110 C), and the parked word line 1 ns before DIS falls:

| corner | cells that differ | parked word line, V |
|---|---|---|
| tt | 0, 1, 1 | 0.41, 0.37, 0.32 |
| fs | 1, 1, 1 | 0.44, 0.39, 0.32 |
| ff | 2, 1, 2 | 0.35, 0.31, 0.26 |
| ss | 2, 3, 4 | 0.48, 0.44, 0.38 |
| sf | 3, 1, 2 | 0.40, 0.37, 0.33 |

The cells started 11 to 42 mV below VSS with mean splits of 0.19 to 0.75 mV. These decks were written
for the study and not kept.

### Power-up after a discharge on the macro
`signoff sim signoff/humvert.toml discharge_ramp --corner C --samples 2 -j 2 --at vdd=1.2` at each
corner, ten runs side by side on eight cores (22 to 26 minutes of wall time a run). Run 0 and run 1
ramp on the first idle edge after the discharge at 25 and 110 C, run 2 from the idle operating point at
25 C, and run 3 after 3 us of idle, a wake of 8 cycles and a second discharge of 64, as the controller
makes it for a late PWRUP.

| corner | sample | worst_pct | after_hot_pct | hot_after_idle_pct | same_25_bits | repeat_bits | start_mv | split_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 2.73 | 2.73 | 2.34 | 1 | 0 | -9.19 | 0.217 |
| tt | 2 | 4.30 | 3.91 | 4.30 | 1 | 0 | -9.57 | 0.245 |
| ss_cold | 1 | 1.95 | 1.95 | 1.95 | 0 | 0 | -14.29 | 0.259 |
| ss_cold | 2 | 0.78 | 0.78 | 0.39 | 1 | 0 | -14.65 | 0.292 |
| ff_hot | 1 | 7.81 | 7.81 | 7.81 | 0 | 0 | -3.99 | 0.231 |
| ff_hot | 2 | 3.91 | 3.52 | 3.91 | 1 | 0 | -4.43 | 0.260 |
| sf_cold | 1 | 2.34 | 2.34 | 2.34 | 2 | 0 | -9.53 | 0.432 |
| sf_cold | 2 | 1.95 | 1.56 | 1.95 | 1 | 0 | -9.89 | 0.442 |
| fs_hot | 1 | 6.25 | 5.86 | 6.25 | 3 | 0 | -11.16 | 0.227 |
| fs_hot | 2 | 5.86 | 5.86 | 5.47 | 1 | 0 | -11.57 | 0.238 |

At ff_hot on sample 1 the ramp after the discharge and the ramp from idle are the same at 25 C, and
both differ from the 110 C ramp in 20 cells, so that figure is the cells' own drift and not the start.
Run 3 starts from the same mean node as run 0 to within 0.03 mV, and with the same mean split to within
0.001 mV, on every run. At 110 C (run 1) the nodes start at -10.0 to +6.5 mV with mean splits of 0.23
to 1.59 mV, the largest at ff_hot.

### Other benches on the new decoder
`signoff sim` at the corners named, the macro benches on the extracted core:

| bench | corner | figures |
|---|---|---|
| per_rowdec | tt, ss_cold, ff_hot, sf_cold, fs_hot | WLE to word line 0.398, 0.614, 0.284, 0.444, 0.377 ns (0.384, 0.590, 0.275 at tt, ss_cold and ff_hot before); parked word line 0.356, 0.471, 0.245, 0.394, 0.309 V; WL_PARK to the last word line at half the supply 5.9, 12.7, 4.7, 8.5, 5.2 ns; with all 16 rows up in a discharge the lowest word line is 1.035 V at ss_cold (1.074 V before) |
| per_timer | tt | DIS to word line 0.995 ns (0.764 before), WLE to word line 0.499 ns (0.480 before), the rest within 20 ps |
| read | ss_cold, both samples | access_ns 3.175 and 3.121, aclk_to_q_ns 5.391 and 5.369, no read error, VDDP drop 3.47 and 3.38% |
| read (signoff/crossings.toml) | ss_hot, ff_cold, tt_low_hot, tt_high_cold, ss_cold_rc_fast, ff_hot_rc_slow | access_ns 3.59, 1.49, 3.01, 1.71, 3.08, 1.96; split_mv 1033 to 1261; no read error |
| standby | ff_hot, both samples | idd_ua 0.6916 and 0.6925 (0.6907 and 0.7054 before), no storage node lost |
| per_hold_op | tt, both samples | VSSA 0.2144 and 0.2130 V, VDDA - VSSA 0.9856 and 0.9870 V, 256 cells kept, margin 475 mV |

The read access at ss_hot was 3.87 ns in the crossings run of 2026-12-23; the word line now rises
through the rail switch and crosses half the supply later against the same SAE, so the access from the
word line reads shorter while the bit-line split at SAE stays above 1 V.

### Controller with WL_PARK
The controller testbench passes 30 of 30 cases (its new cases and checks cover WL_PARK and the start
of every ramp one cycle after DIS falls; five deliberate RTL slips, each on a copy, were each caught), the reset
test 35 trials over 12 states with no unknown output, the co-simulation test 44 of 44. The flow bench
gives 0 violations, setup slack 0.000 at slow and fast (9.346 and 9.669 ns of the latch's borrow limit
left), hold slack 0.367 and 0.096 ns, 761 cells (81 flip-flops, 62 hold buffers), die 194 um square,
power 375.9 and 588.2 uW, and `make ctrl-hold` 15.654 uA (14.509 before).

### Reset under the hold with WL_PARK
`signoff sim signoff/humvert.toml reset_under_hold --corner tt --samples 2`, with WL_PARK now pulsed as the
controller makes it: t_last_node_ns 4.34 and 4.41, bitline_max_mv 416 and 426, switch_charge_pc 5.22 and
5.30, supply_charge_pc 8.71 and 8.79, stuck_nodes 0, and discharge_max_mv 0.85 to 0.95 (0.012 to 0.014
with WL_PARK held low), because the parking word lines leave the nodes just below VSS when DIS falls.

### Waveform read, discharge_ramp after the mend
discharge_ramp at tt, sample 1, 25 C, ramp on the first idle edge (the run's deck cut to that ramp, with
wrdata; it printed start_mv -9.07 and split_mv 0.216 against -9.19 and 0.217 in the full run):
- WL_PARK rises at 130.2 ns. The rail is at 0.67 V and WL0 at 0.70 V 5 ns later, 0.40 and 0.45 V at
  150 ns, and 0.32 and 0.38 V at 169 ns. The bit lines stay within 1 mV of 0 V and the nodes within 1 mV.
- DIS falls at 170.2 ns. WL0 is at 6 mV at 171 ns, the bit lines dip to -58 mV and the nodes to -36 mV,
  and precharge lifts the bit lines to 1.2 V by 172 ns, when the nodes sit at -9 to -12 mV, where they
  stay until HDR_ON.
- SLEEP, HDR_ON and the fall of WL_PARK come at 190.2 ns. VDDP and the bit lines float up to 1.25 V and
  stay there through the ramp. VDDA reaches 0.27 V at 200 ns and 0.88 V at 210 ns, when r0c0 and r5c7
  have resolved to 0.

The same deck cut to run 3 (it printed start_mv -9.17 and split_mv 0.218, as in the full run):
- SLEEP rises at 190.2 ns with no ramp, VDDP falls to 1.02 V within 5 ns and to 0.26 V by 1 us, and the
  nodes drift from -11 to about -20 mV over the 3 us of idle.
- SLEEP falls at 3190 ns and VDDP is back at 1.2 V by 3195 ns. DIS rises at 3350 ns, the word lines
  rise to 1.2 V and the nodes go to 0 V. WL_PARK rises at 4590 ns, the word lines park at 0.38 V, DIS
  falls at 4630 ns, and the nodes sit at -9 to -12 mV at HDR_ON, as in run 0.
- Unlike run 0, VDDP and the bit lines fall at the ramp, from 1.02 V at 4655 ns to 0.48 V at 4670 ns and
  0.39 V at 4700 ns, while the cells resolve. r0c0 and r5c7 resolve to 0 as in run 0. Run 0 starts from
  an operating point and run 3 from 4.6 us of transient. The sense latches' data sets which way VDDP
  goes (vddp_float_after_sleep in signoff/pending), but the latch outputs of these two runs were not
  read.

## Two run sets for discharge_ramp, and the hold's step, 2026-12-25
### The ramp at -40 C after a discharge, at the print-step cap
The deck with its two run sets (late = 0: first-edge ramps at 25, 110 and -40 C and the ramp from idle at
25 C; late = 1: the first-edge ramp and the late ramp at 25 C), before the step cap was raised, with the
step held to the 5 ns print step: `signoff sim signoff/humvert.toml discharge_ramp --samples 2 -j 10`,
macro with the extracted core, 20 runs on eight cores (ten at a time, with two per_hold_op runs beside
the last ones). The minutes are each run's wall time.

| corner | sample | worst_pct | after_hot_pct | hot_after_idle_pct | after_cold_pct | cold_after_idle_pct | same_25_bits | repeat_bits | start_mv | split_mv | split_late_mv | minutes, set 0 / set 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 2.73 | 2.73 | 2.34 | 1.95 | 2.34 | 1 | 0 | -9.19 | 0.217 | 0.218 | 24.2 / 23.4 |
| tt | 2 | 4.30 | 3.91 | 4.30 | 1.56 | 1.95 | 1 | 0 | -9.57 | 0.245 | 0.246 | 23.8 / 20.0 |
| ss_cold | 1 | 1.95 | 1.95 | 1.95 | 1.56 | 1.56 | 0 | 0 | -14.29 | 0.259 | 0.259 | 26.6 / 21.7 |
| ss_cold | 2 | 1.56 | 0.78 | 0.39 | 1.17 | 1.56 | 1 | 0 | -14.65 | 0.292 | 0.292 | 27.0 / 22.9 |
| ff_hot | 1 | 7.81 | 7.81 | 7.81 | 1.17 | 1.17 | 0 | 0 | -3.99 | 0.231 | 0.231 | 21.4 / 20.8 |
| ff_hot | 2 | 3.91 | 3.52 | 3.91 | 1.17 | 1.56 | 1 | 0 | -4.43 | 0.260 | 0.260 | 21.1 / 19.4 |
| sf_cold | 1 | 3.12 | 2.34 | 2.34 | 3.12 | 2.34 | 2 | 0 | -9.53 | 0.432 | 0.432 | 24.5 / 22.1 |
| sf_cold | 2 | 1.95 | 1.56 | 1.95 | 1.56 | 1.95 | 1 | 0 | -9.89 | 0.442 | 0.442 | 26.3 / 21.9 |
| fs_hot | 1 | 6.25 | 5.86 | 6.25 | 1.56 | 2.73 | 3 | 0 | -11.16 | 0.227 | 0.227 | 22.8 / 20.4 |
| fs_hot | 2 | 5.86 | 5.86 | 5.47 | 1.95 | 2.34 | 1 | 0 | -11.57 | 0.238 | 0.238 | 24.3 / 21.3 |

The ramps at 110 C and from idle give the figures of the four-ramp deck on every run (doc/runs.md,
"Parked word lines"). The ramp at -40 C after the discharge differs from the 25 C ramps in 1.2 to 3.1%
of the cells, and sets the worst figure on one run (sf_cold sample 1, 3.12%, which was 2.34%); ss_cold
sample 2 goes from 0.78 to 1.56% through its cold pair. The first-edge ramp of set 1 gives the same
start and split as that of set 0 on every run. Set 1 took 19 to 23 minutes, most of it the late ramp's
idle and second discharge (4,117 time points against 1,556 for a first-edge ramp at tt, sample 1,
in the four-ramp deck run by hand earlier on 2026-12-25).

### The hold's step
benches/blocks/hold_op.inc said its steps grow to 0.4 ms, but without a maximum step ngspice holds them
at the 10 us print step: the model's hold run at tt in the clean-clone run of 652f794 took 2,008 time
points and 5.3 minutes of analysis. With `tran 10u 20m 0 0.4m`: `signoff sim signoff/humvert.toml
per_hold_op --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 2 -j 2`, extracted core, 63 to 66 time
points a run.

| corner | VSSA, V | VDDA - VSSA, V | cells kept | least margin, mV | supply current, uA |
|---|---|---|---|---|---|
| tt | 0.2144, 0.2130 | 0.9856, 0.9870 | 256, 256 | 475, 475 | 0.0096, 0.0097 |
| ss_cold | 0.2285, 0.2267 | 0.8515, 0.8533 | 256, 256 | 415, 415 | 0.0004, 0.0004 |
| ff_hot | 0.6419, 0.6314 | 0.6780, 0.6886 | 256, 256 | 339, 344 | 0.6910, 0.6918 |
| sf_cold | 0.2162, 0.2150 | 0.8638, 0.8650 | 256, 256 | 415, 415 | 0.0014, 0.0014 |
| fs_hot | 0.4452, 0.4407 | 0.8747, 0.8793 | 256, 256 | 437, 440 | 0.2197, 0.2199 |

At tt the hold voltages equal the 2,008-point runs of 2026-12-25 (0.9856 and 0.9870 V) to 0.1 mV.

### The same with steps up to 50 ns
The deck as committed, with `tran 5n t_end 0 50n`, the same command (20 runs, ten at a time on eight
cores, nothing else running):

| corner | sample | worst_pct | after_hot_pct | hot_after_idle_pct | after_cold_pct | cold_after_idle_pct | same_25_bits | repeat_bits | start_mv | split_mv | split_late_mv | minutes, set 0 / set 1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 2.73 | 2.73 | 2.34 | 1.95 | 2.34 | 1 | 0 | -9.18 | 0.217 | 0.218 | 22.5 / 19.9 |
| tt | 2 | 4.30 | 3.91 | 4.30 | 1.56 | 1.95 | 1 | 0 | -9.55 | 0.245 | 0.246 | 20.8 / 17.2 |
| ss_cold | 1 | 1.95 | 1.95 | 1.95 | 1.56 | 1.56 | 0 | 0 | -14.28 | 0.259 | 0.259 | 24.4 / 18.7 |
| ss_cold | 2 | 1.56 | 0.78 | 0.39 | 1.17 | 1.56 | 1 | 0 | -14.64 | 0.291 | 0.292 | 25.7 / 19.2 |
| ff_hot | 1 | 7.81 | 7.81 | 7.81 | 1.17 | 1.17 | 0 | 0 | -3.99 | 0.231 | 0.231 | 19.6 / 17.1 |
| ff_hot | 2 | 3.91 | 3.52 | 3.91 | 1.17 | 1.56 | 1 | 0 | -4.40 | 0.260 | 0.260 | 19.7 / 15.9 |
| sf_cold | 1 | 3.12 | 2.34 | 2.34 | 3.12 | 2.34 | 2 | 0 | -9.51 | 0.433 | 0.432 | 22.5 / 18.5 |
| sf_cold | 2 | 1.95 | 1.56 | 1.95 | 1.56 | 1.95 | 1 | 0 | -9.90 | 0.441 | 0.443 | 24.1 / 17.9 |
| fs_hot | 1 | 6.25 | 5.86 | 6.25 | 1.56 | 2.73 | 3 | 0 | -11.16 | 0.227 | 0.227 | 20.3 / 16.1 |
| fs_hot | 2 | 5.86 | 5.86 | 5.47 | 1.95 | 2.34 | 1 | 0 | -11.55 | 0.238 | 0.238 | 22.0 / 16.8 |

Every count of cells equals the run at the print-step cap, and every start and split is within 0.03 mV.
The late ramp's run at tt, sample 1, took 3,237 time points against 4,117, and the first-edge ramp 1,470
against 1,556. Both rows are met: discharge_ramp_drift 1.56 to 7.81% against 8%, discharge_ramp_repeat
0 on every run.

### Paths from Q with WL_PARK
OpenSTA (`report_checks -from [get_ports {Q[*]}]`, propagated clocks) on 6_final.odb and 6_final.spef of
the flow bench in the clean-clone run of 87303b8, one session a corner with that corner's Liberty: setup
slack 2.221 ns at slow and 3.228 ns at fast, both from Q[15]; hold slack 11.158 and 10.995 ns. Before
WL_PARK the same report gave 2.322 and 3.258 ns.

### Waveform read, the ramp at -40 C after a discharge
discharge_ramp set 0 at tt, sample 1, the -40 C ramp on the first idle edge alone (the run folder's deck
of the run with steps up to 50 ns, cut to that ramp, with wrdata; 1,389 time points, as in the full run):
- WL_PARK rises at 130.2 ns. WL0 is at 0.68 V and the rail at 0.64 V 5 ns later, 0.42 and 0.35 V at
  169 ns; the bit lines and the nodes stay within 1 mV of 0 V.
- DIS falls at 170.2 ns. WL0 is at 4 mV at 171 ns, the bit lines dip to -60 and -64 mV and the nodes of
  r0c0 and r5c7 to -40 mV; precharge lifts the bit lines to 1.2 V by 172 ns, and the nodes sit at -13 to
  -16 mV from then to HDR_ON.
- SLEEP, HDR_ON and the fall of WL_PARK come at 190.2 ns. VDDP, the word-line rail and the bit lines float
  to 1.255 V by 195 ns and 1.267 V by 210 ns, above VDD, as at 25 C (vddp_float_after_sleep). VDDA is at
  0.43 V at 200 ns, when all four nodes sit at 57 to 61 mV, and 1.18 V at 210 ns, when r0c0 and r5c7 have
  resolved to 0; nothing moves after 230 ns.
