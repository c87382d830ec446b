# Whole-circuit run too slow for one corner

The first `calibrate` run did not finish within its 20-minute time-out at tt. A 100 ns cut of the
deck showed why: 10,000 time points at the 10 ps limit, 2.2 Newton iterations each, and 90% of the
time spent evaluating the PSP models of about 150 transistors (1.4 ms an iteration).

Three changes brought the device count and the span down. The digital pins now meet the logic at
its own bridges instead of through kit input and output buffers, which drive no switch. The drivers
between the logic and the analog blocks are kit inverters fed with the inverted logic outputs
(two transistors each instead of four). The manual sweep after calibration steps every 15 ns
instead of 25 ns, since the tank settles within a few nanoseconds and the detector is powered down
by then. One corner still takes about 20 minutes on a loaded machine, so the bench has a 30-minute
time-out and the README gives its run time.
