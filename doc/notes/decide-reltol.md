# Numerical error in the held differences

The offset bench found that at ngspice's default relative tolerance of 1e-3 the held differences
on the track-and-holds carry 0.1 to 0.7 mV of numerical error, which changes with the time step.
At 1e-4 two runs with different steps agree within 0.01 mV, so the offset bench runs at 1e-4.

The decide bench still runs at the default tolerance, so its held differences and resolution_mv
may carry 0.1 to 0.3 mV of the same error against its 7.5 mV limit. It has not been rerun at 1e-4,
which would lengthen each of its 33 runs in CI.
