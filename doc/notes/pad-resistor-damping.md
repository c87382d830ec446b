# Bondwire mode damped only to 28.8 mS

The pole check of the oscillator (`osc_poles`, trim 0) found the bondwire mode damped only up to
28.8 mS at fast_hot, against the 30 mS that the plan asks for. The pad resistors were 60 by 0.6 um
of `rppd`, and at res bcs they are at their lowest. They are now 0.7 um long. The limit is then
32.1 mS at fast_hot, 36.6 at tt and 41.2 at slow_cold (clean-clone run of 9299630), and the
resonator's growth time constant at fast_hot moved from 59 to 60 ns. The swing at `osc` fell by
a few mV: 316 mV at slow_cold in that run, against 329 mV for the first cut, whose buffer still
carried estimated wire loads.
