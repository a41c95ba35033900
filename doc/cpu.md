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
sign-off run of 2026-12-24 where said.

| bench | runs in sign-off | options | longest run, minutes | corner | minutes set | all runs, core-minutes |
|---|---|---|---|---|---|---|
| powerup (header, footer, sleep switch and core) | 10, and 12 at the crossings | chgtol 1e-18, trtol 1, KLU | 3.0 | ss_cold | 8 | about 45 |
| tempdrift (the same blocks, five short ramps) | 10, and 12 at the crossings | chgtol 1e-18, trtol 1, KLU | 6.1 | ss_cold | 15 | about 115 |
| per_hold_op (macro in the hold, 20 ms) | 10 | defaults, KLU | 3.0 | tt | 30 | about 30 |
| sequence | 10 | defaults | 11.9 (every run stops or reaches the limit) | ff_hot | 12 | 63 |
| response | 2 | chgtol 1e-18, trtol 3, xtrtol 3, KLU | 12, at the limit | tt | 12 | 24 |
| read | 2 (and 2 in the planted fault), and 6 at the crossings | chgtol 1e-16, trtol 7, KLU, rshunt 1e12 | 1.6 | ss_cold | 12 | about 15 |
| standby | 2 | KLU | 1.0 | ff_hot | 12 | 2 |
| noise | 5 | Sparse 1.3 | under 0.1 | all | 2 | under 1 |
| core_powerup (signoff/puf_core.toml, with DRC, LVS and extraction) | 6 | chgtol 1e-18, trtol 1, KLU | 4.9 | ss_cold | 12 | about 15 (7.4 minutes of wall time for the whole configuration at -j 2) |
| block benches at the crossings | 48 | as each deck | 1.6 | tt_high_cold | default | about 11 |

## Whole sign-off run
`env -u HOME CI=true bash .ci/run` on a clean clone of 823785e, 2026-12-24: exit 0, 51.5 minutes of wall
time and 330 core-minutes of user and system time (19,749 s and 75 s) on eight cores, against the plan's
bound of about 450 core-minutes and 75 minutes. The configurations ran one after the other: puf_core
(SIGNOFF PASS, spec 347 s), crossings (SIGNOFF OPEN, 16 of 17 rows, spec 941 s) and humvert (SIGNOFF
OPEN, 7 of 28 rows, spec 1,626 s, the planted fault 144 s). The 12 sequence and response runs still give
no value: the sequence runs stop in ngspice at 1.56 us of their first use, and both response runs reach
their 12 minutes. On two cores the same run would take about 165 minutes, over CI's 120.

The run of 0f7ff16 on 2026-12-23 took 37.4 minutes and 216 core-minutes; this one adds the hold-point
rows (10 runs of about 3 minutes), tempdrift at trtol 1 with its start from idle, and powerup and
tempdrift at the six crossings.
