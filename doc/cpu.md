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
Wall time of one run from the whole sign-off run of 2026-12-23 on a clean clone (0f7ff16, eight cores,
eight to ten runs side by side), at the worst corner, on the extracted core. A run that reached its limit
counts 12 minutes; the sums are of wall time, about the CPU time of single-threaded runs.

| bench | runs in sign-off | options | longest run, minutes | corner | all runs, core-minutes |
|---|---|---|---|---|---|
| powerup (header, footer, sleep switch and core) | 10 | chgtol 1e-18, trtol 1, KLU | 5.5 | ss_cold | 28 |
| tempdrift (the same blocks, five ramps) | 10 | chgtol 1e-18, trtol 3, KLU | 8.7 (six runs stop in a ramp) | tt | 49 |
| sequence | 10 | defaults | 11.9 (every run stops or reaches the limit) | ff_hot | 63 |
| response | 2 | chgtol 1e-18, trtol 3, xtrtol 3, KLU | 12, at the limit (82 CPU-minutes without it, on the schematic before the hold) | tt | 24 |
| read | 2 (and 2 in the planted fault) | chgtol 1e-16, trtol 7, KLU, rshunt 1e12 | 1.6 | ss_cold | 6 |
| standby | 2 | KLU | 0.8 | ff_hot | 1.5 |
| noise | 5 | Sparse 1.3 | under 0.1 | all | under 1 |
| core_powerup (signoff/puf_core.toml, with DRC, LVS and extraction) | 2 | chgtol 1e-18, trtol 1, KLU | 1.8 | tt | about 5 |
| crossings (signoff/crossings.toml, block benches and six reads) | 48 | as each deck | 1.6 | tt_high_cold | about 11 |

## Whole sign-off run
`env -u HOME bash .ci/run` on a clean clone of 0f7ff16, 2026-12-23: exit 0, 37.4 minutes of wall time and
216 core-minutes of user and system time on eight cores, against the target of 200. The run is over the
target although no row gets a value from the sequence and response benches: their 12 runs spend 87
core-minutes stopping or reaching the limit. On two cores the same run would take about 110 minutes.
Every row stays in the run; the attempts to make a use fit are in doc/failures.md.
