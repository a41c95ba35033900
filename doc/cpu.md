# CPU time

The plan's budget for one sign-off run, planted faults included, is 212 core-minutes: about 30 minutes on
eight cores and under 110 on two. No single run may take more than 12 minutes.

## Measured before the long benches
We first measured the whole macro on its own power-up and accesses. The power-up deck (header, core and
periphery, one rail ramp and one read, 2.08 us) took about 150 s of CPU at tt with a 1 ns tran step,
and 2.5 to 4 minutes of wall time with eight runs side by side. Its cost is the ramp: while the 256 cells
resolve, ngspice needs 10 to 14 Newton iterations a time point, against about 2.5 for a lone cell, and
each iteration loads about 3,000 PSP devices (12 ms). A whole use under the controller with the 1 ns
step ran past 12 minutes at tt, which led to the 5 ns step and xtrtol (doc/failures.md).

Bench minutes are set to the 12-minute limit for every macro bench, and 2 for the noise estimate.

## Whole sign-off run
One `bash .ci/run` on a clean clone, on eight cores, 2026-12-23: 45 minutes of wall time and 295
core-minutes of user time, against the budget of 212. The spec check alone took 2,685 s. No fault is
planted yet, so the budget's 30 core-minutes for faults are not spent, and still the run is over.

Where it went, from the run's logs:
- sequence: ten runs; the tt, sf_cold and fs_hot sample 2 runs stopped in ngspice at the first rail
  ramp, and the ff_hot, fs_hot sample 1 and ss_cold runs were stopped at the 12-minute limit;
- read: both ss_cold runs were stopped at the 12-minute limit, because the deck keeps the 1 ns step;
- tempdrift: ten runs of five ramps each; every run has at least one ramp that stops in ngspice;
- powerup, response, standby and noise: the rest.

On two cores the same run would take well over the 120 minutes that CI allows. The sequence and read
benches must become cheaper before the rows can close: the read deck needs a finer step only in its
access windows, and a use must fit in 12 minutes at every corner.
