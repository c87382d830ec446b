# Sweep stopped on coincident code edges

## What failed

The first run of the two-pass `sweep` at tt stopped at 2.2002 us with "timestep too small"
(4.7e-24 s) on the branch of `vcal`. That is the end of the rising edge of bit 1 in the second
pass, the same instant as the end of bit 0's falling edge.

## Cause

Each pass drives a bit from its own pulse source, and the two passes' sources sit in series.
Bit 0's fall and bit 1's rise end at the same nominal time, but their breakpoints are computed
from different parameter sums and landed about 1e-22 s apart. ngspice then tried to place a step
between them.

## Fix

Each bit's edges are 50 ps later than those of the bit below it, so no two sources share a
breakpoint. The bank's gate resistors slow every bit to about 2 ns, so the skew changes nothing
that the tank sees.
