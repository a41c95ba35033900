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
CPU_RECORD
