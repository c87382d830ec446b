# Swing-following detector: the climb froze on code 8 at the ss corners

The swing-following detector of the reviewed change (a PMOS follower on the negative peak, each
hold sampling env minus envn on its bottom plate and returning it to `vref` at 0.68 of the supply)
was built with its review's fixes, drawn, and passed the drawn core's sign-off. `decide` and
`calibrate` had been run at tt and fast_hot only. In the first clean-clone CI run that held it,
`calibrate` froze on code 8 at both ss corners: 188.1 mV against 309.0 mV at code 3 at slow_cold,
and 162.4 mV against 267.9 mV at code 3 at slow_hot, a loss of 39% at each (run of commit
ee6ec0b, stopped before its end).

## Cause

At slow_hot the held level vref + env - envn fell to about 0.36 V once A held its first sample
(the top plate sat near 0.49 V while tracking and dropped as the bottom plate moved from envn to
vref). The StrongARM's NMOS input pair is barely on at that common mode at ss, 1.08 V and 70 C, so
the two compares of each step did not resolve the 5 to 10 mV between codes and the climb stopped
after its first two steps. At tt and fast_hot the held level sits higher and the decisions were
right. The held level depends on env - envn, which at the ss corners is more negative than the
change assumed, because the PMOS follower's source sits higher above its gate there.

## Fix

`vref` must put the held level where the input pair works at every corner, for example a
divider nearer 0.8 of the supply, or a level set from the followers' own replicas so that vref +
env - envn tracks a fixed point above the pair's threshold. `decide` and `calibrate` must then be
run at all four corners before the detector replaces the present one. Until then the product
keeps the positive-peak detector, whose envelope sits near 0.5 V at the ss corners.
