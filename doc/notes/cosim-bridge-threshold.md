# Logic ran at twice the clock rate under d_cosim

The first whole-circuit run froze the code after about half the expected time, and the
track-and-hold controls toggled at 10 ns steps where the logic asks for 20 ns. The analog-to-digital
bridges in front of `latos_cal` had `in_low = 0.3 V` and `in_high = 0.9 V`. Between the two the
bridge reports an unknown level, and Icarus counts both 0 to x and x to 1 as rising edges, so every
clock edge with a finite slope clocked the registers twice.

The bridges now have one threshold, `in_low = in_high = vdd/2`, so an input is never unknown and
each clock edge is one edge in the logic. The wait then lasts exactly 64 clocks (checked on the
track-and-hold controls of a co-simulation run, 1.28 us from the first clock after `en`).
