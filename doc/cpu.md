# CPU time

The plan allows 200 core-minutes for one sign-off run with its builds and tests, because CI may have two
cores and 120 minutes, and no single run may take more than 12 minutes at its worst corner.

## Cost of the whole macro
Every macro bench simulates about 3,156 PSP devices and 10,887 unknowns. At the default options a load of
the circuit takes 18.6 ms, an access takes about 75 time points at 6.1 Newton iterations a point, and so
about 11 s (access deck at tt, doc/runs.md). The 64 accesses of a use then take about 12 minutes alone,
and those options do not carry the rail ramp. The options that carry it (chgtol 1e-18, trtol 3, KLU)
spend about 800 time points an access. A use therefore costs far more than its 12 minutes, and the
response and sequence benches cannot fit with the circuit as drawn (doc/failures.md).

## Measured minutes a run
Wall time of one run with six to eight runs side by side on eight cores, at the worst corner that was
run, from `signoff sim` on 2026-12-23 unless said.

| bench | runs in sign-off | options | minutes a run | corner |
|---|---|---|---|---|
| powerup | 10 | chgtol 1e-18, trtol 3, KLU | 3.8 | ss_cold |
| tempdrift | 10 | chgtol 1e-18, trtol 3, KLU | 9 (sample 1; three of the ten runs stop in a ramp) | ss_cold |
| read | 2 | chgtol 1e-18, trtol 3, KLU | 7 | ss_cold |
| response | 2 | chgtol 1e-18, trtol 3, KLU | stops at the 12-minute limit; 82.1 and 82.6 CPU-minutes without it, after the fix of the discharge order (77.7 and 77.9 before) | tt |
| sequence | 10 | defaults | stops in ngspice at its first ramp | all |
| standby | 2 | defaults | 1 | ff_hot |
| noise | 5 | Sparse 1.3 | under 1 | all |

## Whole sign-off run
Two `bash .ci/run` on clean clones with HOME unset, on eight cores, 2026-12-23: 28 minutes of wall time
and 197 core-minutes of user and system time on 081facc, and 29 minutes and 211 core-minutes on 31d323e,
whose decks are the same, against the target of 200, so the run sits at or over the target. That figure holds only
because the runs that cannot finish end early: both response runs stop at their 12-minute limit, and
every sequence run stops in ngspice at its first ramp. A sequence deck that ran through would cost a use
and a second ramp, over 80 CPU-minutes a run at the tolerances that carry the ramp, and no fault is
planted yet. On two cores
the same run would take about 100 minutes.
