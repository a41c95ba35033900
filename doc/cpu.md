# CPU time

CI has eight cores and 120 minutes. The plan allows about 450 core-minutes for one sign-off run with its
builds, tests and planted faults, under 75 minutes of wall time, and no run over 30 minutes. A bench's
minutes in its configuration set the time limit of each of its runs, 30 by default and with no upper
bound, and are set from the measured minutes below with room for a loaded machine.

## Cost of the whole macro
Every macro bench simulates about 3,156 PSP devices and 10,887 unknowns. At the default options a load of
the circuit takes 18.6 ms, an access takes about 75 time points at 6.1 Newton iterations a point, and so
about 11 s (access deck at tt, doc/runs.md). The 64 accesses of a use then take about 12 minutes alone,
and those options do not carry the rail ramp. The options that carry it (chgtol 1e-18, trtol 3, KLU)
spend about 800 time points an access. A use therefore costs far more than its 12 minutes, and the
response and sequence benches cannot fit with the circuit as drawn (doc/failures.md).

## Measured minutes a run
Wall time of one run of `signoff sim` on 2026-12-24, five to six runs side by side on eight cores, at the
worst corner, on the extracted core of the new cell (doc/runs.md); the sequence, response, noise and
core_powerup lines are from the whole sign-off run of 2026-12-23 on 0f7ff16, or from the core's
sign-off run of 2026-12-24 where said. The model, logic and flow lines are from the whole sign-off run
on 02e1099 (below), read from the times of each run folder's files and the model's own step times, and
the ctrl-hold line from `make ctrl-hold` alone on d4af9a9.

| bench | runs in sign-off | options | longest run, minutes | corner | minutes set | all runs, core-minutes |
|---|---|---|---|---|---|---|
| powerup (header, footer, sleep switch and core) | 10, and 12 at the crossings | chgtol 1e-18, trtol 1, KLU | 3.0; 5.1 in the whole run of 652f794, 5.6 in that of 87303b8 | ss_cold | 10 | about 45 |
| tempdrift (the same blocks, five short ramps) | 10, and 12 at the crossings | chgtol 1e-18, trtol 1, KLU | 6.1; 13.2 in the whole run of 652f794 (12.9 at ss_hot at the crossings), 13.4 (14.0) in that of 87303b8 | ss_cold | 22 (22 at the crossings) | about 115 |
| per_hold_op (macro in the hold, 20 ms) | none: the hold rows read the model's run of the same deck | defaults, KLU | 3.0 | tt | 30 | none |
| discharge_ramp (macro with the extracted core; set 0: first-edge ramps at 25, 110 and -40 C and the ramp from idle at 25 C; set 1: the first-edge ramp and the ramp after 3 us of idle, a wake and a second discharge, at 25 C) | 20 (10 a set) | chgtol 1e-18, trtol 1, KLU, steps up to 50 ns | set 0: 19 to 25, set 1: 15 to 19, wall with ten runs side by side on eight cores by hand (2026-12-25) | ss_cold, tt | 45 | about 320 (4,878 and 4,707 time points a set at tt, sample 1) |
| sequence | 10 | defaults | 3 (every run stops or reaches the limit) | all | 3 | about 25 |
| response | 2 | chgtol 1e-18, trtol 3, xtrtol 3, KLU | 3, at the limit | tt | 3 | 6 |
| read | 2 (and 2 in the planted fault), and 6 at the crossings | chgtol 1e-16, trtol 7, KLU, rshunt 1e12 | 1.6 | ss_cold | 12 | about 15 |
| standby | 2 | KLU | 1.0 | ff_hot | 12 | 2 |
| noise | 5 | Sparse 1.3 | under 0.1 | all | 2 | under 1 |
| core_powerup (signoff/puf_core.toml, with DRC, LVS and extraction) | 6 | chgtol 1e-18, trtol 1, KLU | 4.9; 11.3 beside crossings in the whole run of 652f794, 12.5 in that of 87303b8 | ss_cold | 20 | about 15 (7.4 minutes of wall time for the whole configuration at -j 2) |
| block benches at the crossings | 48 | as each deck | 1.6 | tt_high_cold | default | about 11 |
| model (draws, core ramp at tt, one-cell sensitivities, .noise, 20 ms hold, then Icarus) | 10 | chgtol 1e-18, trtol 1 for the ramps; KLU for the hold | 4.9; 11.0 in the whole run of 652f794, of which the hold 5.8 at 2,008 time points, now 63 to 66 | tt (the only corner with the core's ramp) | 20 | about 80 before the hold's step was raised |
| logic (controller testbench and reset test in Icarus) | 1 | | under 0.1 | none | 2 | under 0.1 |
| flow (OpenROAD on two threads, with KLayout DRC and two timing sessions) | 1 | | 3.5; 8.0 in the whole run of 87303b8 | none | 15 | about 7 |
| make ctrl-hold (outside the sign-off command, after it) | 1 | defaults | 1.6 | ff_hot | none | 1.6 |

## Whole sign-off run
`env -u HOME CI=true bash .ci/run` on a clean clone of 87303b8, 2026-12-25: exit 0 in 111.2 minutes of
wall time and 772 core-minutes (46,030 s user and 269 s system, read from /proc/stat, nothing else
running), 87% of the eight cores. puf_core beside crossings took about 32 minutes (crossings' spec
1,783 s), humvert's spec 4,324 s and its planted faults 337 s. The longest run of each bench, read from
the times of its run folder's files:

| bench | longest run, minutes | where | limit |
|---|---|---|---|
| core_powerup | 12.5 | ss_cold, beside crossings | 20 |
| crossings' tempdrift | 14.0 | ss_hot | 22 |
| crossings' powerup | 5.2 | ss_cold_rc_fast | 10 |
| crossings' read | 4.4 | tt_high_cold | 12 |
| powerup | 5.6 | ss_cold | 10 |
| tempdrift | 13.4 | ss_cold | 22 |
| discharge_ramp | 26.1 (set 0), 23.6 (set 1) | ss_cold | 45 |
| model | 6.5 | tt | 20 |
| flow | 8.0 | none | 15 |
| read | 4.9 | ss_cold | 12 |
| standby | 2.2 | ff_hot | 12 |
| sequence | 2.7 (every run stops or reaches its limit) | ss_cold | 3 |

core_powerup at 12.5 minutes is past its old limit of 12, which fits the failed landing of 98f6977
(doc/failures.md). The limits of powerup (8 to 10 minutes), crossings' tempdrift (20 to 22) and the
flow (10 to 15) were raised after this run, from its figures; no other file changed.

This is 6.7 minutes and 55 core-minutes more than the run of 0a1fe86 below. The hold no longer runs
twice and its steps grow (per_hold_op is gone from the sign-off and the model's longest run fell from
11.0 to 6.5 minutes), but discharge_ramp now has the ramp at -40 C and two sets of runs: its 20 runs
started 21 to 29 minutes into humvert, the ten of set 0 took 20 to 26 minutes and the ten of set 1
started as they ended, so the bench held the end of the configuration for about 51 minutes. A single
set of five ramps would do about 15% less work but run over 30 minutes; the two-set deck was kept.
From the CI run of 98f6977 (108.8 minutes there against 104.5 here for the same benches) CI takes about
4% longer than this machine, so about 116 of CI's 120 minutes are expected: little room, and over the
plan's 75 minutes and 450 core-minutes.

`env -u HOME CI=true bash .ci/run` on a clean clone of 0a1fe86, 2026-12-25: exit 0 in 104.5 minutes of
wall time and 717 core-minutes (42,863 s user and 161 s system). The tests took about 2 minutes,
puf_core beside crossings 29 (puf_core done after 16, crossings' spec 1,646 s), humvert 73 (spec 3,935 s,
the planted faults 456 s) and `make ctrl-hold` 1. The ten discharge_ramp runs started 33 to 37 minutes into
humvert and took 27 to 31 minutes each, against their limit of 45. This is under CI's 120 minutes and over the plan's 75
minutes and 450 core-minutes.

The CI run that landed fda5674 (ten slots, the four-ramp discharge_ramp deck) passed in 7,061 s, 117.7
minutes of CI's 120. For the next run three things changed:
- The discharge_ramp deck's last ramp now follows 3 us of idle, a wake and a second discharge, as the
  controller makes it, which adds about 4 CPU-minutes a run.
- The sequence and response benches have a limit of 3 minutes instead of 12. Neither deck can give a
  value inside any limit that CI affords (a use costs about 82 CPU-minutes at tt), so they now only
  show that each deck loads and its controller starts. This saves about 55 core-minutes.
- puf_core, whose DRC, LVS and extraction keep one core busy for part of its 8.6 minutes, runs beside
  crossings (Makefile), and its report is printed after crossings'. The two share ten slots, two for
  puf_core and eight for crossings. A first try gave them thirteen (three and ten): crossings' tempdrift
  runs at ss_hot passed 15 minutes (14.8 at ss_hot, 11 to 14 at the other crossings) and two
  core_powerup runs at ss_cold passed 12, so that run failed and was stopped. crossings' tempdrift limit
  is now 20 minutes.

`env -u HOME CI=true bash .ci/run` on a clean clone of 2c6fe84, 2026-12-24, with the discharge_ramp bench
at five ramps a run: exit 0 in 123.6 minutes of wall time and 751 core-minutes (44,926 s user and 157 s
system), over CI's 120 minutes. puf_core took 8.6 minutes, crossings 26 (spec 1,547 s) and humvert 85
(spec 4,667 s, the planted faults 452 s). In humvert the ten discharge_ramp runs came last in the queue of
eight slots: eight started at about 38 minutes, and the two fs_hot runs ran alone for the last 20 minutes
of the spec. Every figure equals the runs by hand and the earlier runs, except the controller's after its new Q
constraint (flow hold slack and hold current).

Two changes followed, without a new whole run. The Makefile gives the sign-off ten slots, so that all ten
discharge_ramp runs start together on the eight cores (each at about 1.25 times its time alone), and
the deck's ramp at -40 C, which never set its row's figure, is left out, a fifth of its work. From the
figures above we expect humvert's spec near 55 minutes and the whole run near 100 minutes, still over
the plan's 75.

The run of 02e1099, 2026-12-24: exit 0, 65.0 minutes of wall
time and 403 core-minutes of user and system time (24,126 s and 73 s) on eight cores, against the plan's
bound of about 450 core-minutes and 75 minutes. The configurations ran one after the other: puf_core
(SIGNOFF PASS, spec 444 s), crossings (SIGNOFF OPEN, 16 of 17 rows, spec 1,082 s) and humvert (SIGNOFF
OPEN, 20 of 28 rows, spec 1,881 s, the planted faults 319 s), then `make ctrl-hold`. The planted cell
fault was not simulated, because its row already misses without it. The 12 sequence and response runs
still give no value and spend about 90 core-minutes.

The same command on a clean clone of 917d191, after the hold deck was shared with per_hold_op, exited 0
in 70.9 minutes and 439 core-minutes (26,242 s and 88 s), with every figure of the three reports equal
to the run of 02e1099 and the same verdicts. Its configurations took longer on the same figures (spec
1,233 s for crossings and 2,002 s for humvert), so about 65 to 71 minutes and 400 to 440 core-minutes is
the spread between two runs of this tree, near the plan's bounds.

The run of 823785e on 2026-12-24 took 51.5 minutes and 330 core-minutes; this one adds the model at five
corners (10 runs of about 5 minutes), the logic and flow benches, the tests of the model, the logic bench
and the flow, and the controller's hold current.
