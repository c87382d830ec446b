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

## Second attempt: vref at 0.91 of the supply

On branch `swing2` the divider's upper leg went from 94 um to 20 um of rppd, so vref is 0.909 of
the supply (0.975 to 0.981 V at the ss corners) and code 8 holds about 0.59 V at slow_hot and
0.61 V at slow_cold. The StrongARM alone resolved 3 mV at every common mode from 0.45 to 0.55 V
up to 1.10 V at all four corners, with 2.2 to 3.1 ns of regeneration at 0.6 V. The calibration
failure is gone:

| Bench (`signoff sim signoff/latos.toml BENCH --corner C --samples 0`) | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| `calibrate` code, amplitude, loss | 4, 384.54 mV, 0% | 3, 309.42 mV, 0.164% | not finished | 3, 267.99 mV, 0.197% |
| `decide` resolution, swapped gain | 4.508 mV, 0.921 | 4.492 mV, 0.928 | 4.491 mV, 0.910 | 4.496 mV, 0.929 |
| `first_sample` error | | 0.033 mV | 0.017 mV | 0.050 mV |

A `calibrate` took 65 to 71 minutes a corner on a machine loaded with other runs, against 52 to
55 minutes for the present detector with the redrawn bank.

Raising vref brought in an error of its own. `decide`'s resolution went from 1.57 mV to about
4.5 mV at every corner, with steps 2 and 3 decided wrong, because the fresh sample reads 3.8 to
7.4 mV high against the older one. At each step the next hold starts tracking while the crossbar
is still closed for its charge-return window, which drags one comparator input down toward env
and parks both gates near 0.78 V while the holds sit near 0.89 V. Every later `straight`
connection then pulls both holds down by about 5 mV, and the older sample has taken one pull
more. The error scales as about 0.02 (vref - envn), which was near zero with the first divider.
At the tank it is about 3.7 mV, enough to send the climb one code past the peak.

Starting each hold's tracking 5 ns after the step's edge cut the resolution to 2.99 mV at
slow_hot and 2.98 mV at tt in a probe of `decide`, but step 2 still read 8 to 9 mV high. That
is a change to the logic's timing, or else a comparator whose input pair works near env (a
PMOS or complementary pair), and neither is built.

Meanwhile the redrawn bank put the present detector's envelope best code on the amplitude's at
all four corners, so `detector_target` is met without this detector. Its `calibrate` netlist
has 383 MOS instances, against about 290 for the present detector with the redrawn bank, from
the holds' phase chains (52) and the PMOS follower's fingers and bleed units (36). It stays on
`swing2`.
