# Proposed change: a detector that follows the swing

This change is proposed for review and is not built. It would fix the lean of design review
finding 18, which the project's row `detector_target` still shows at fast_hot.

## Why the present detector leans

`env_detector` is an NMOS source follower on the tank, AC-coupled through a 600 fF MIM, into
1.35 pF with a 20 uA bleed. It follows the positive peak. The buffer's class AB current puts
about 5% of second harmonic on the tank, at 96 to 107 degrees (cosine phase against the
fundamental, `sweep`'s `h2_deg` at the three corners). For v = A cos(t) + B cos(2t + p) the
positive peak is A + B cos(p), and p turns by twice the fundamental's phase, about 0.38 rad a
code near the peak. With p near 90 degrees the peak moves by A B 0.38, about 7 mV a code at
390 mV and 5%, against the amplitude's curvature of about -14 mV a code squared, so the
envelope's maximum sits about half a code below the amplitude's (0.55 to 0.65 codes in the
model at every corner).

The negative peak of the same waveform is -A + B cos(p), because at t = pi the second
harmonic has the same phase as at t = 0. The difference of the two peaks is 2A, with the
second harmonic gone to first order in B/A.

## The change

1. A second follower, a PMOS, detects the negative peak. Its gate is AC-coupled from the tank
   through its own 600 fF MIM and biased from a PMOS replica through 40 um of `rppd`, as the
   NMOS side is. Its source (`envn`) carries 1.35 pF to vss and a 20 uA pull-up bleed from a
   PMOS mirror of `nbias`. It is 80 um wide at 0.13 um, twice the NMOS follower, for a similar
   gm. Both followers power down with `on`.
2. Each track-and-hold samples the difference on its bottom plate. While it tracks, the hold
   capacitor sits between `env` (top) and `envn` (bottom). When `track` falls, the bottom
   switch opens first, then the top switch, and then the bottom plate is switched to `vref`.
   The held voltage is vref + env - envn at the sampling instant. The bottom switch is an NMOS
   and PMOS pair like the top one, with half-size dummies, and the three phases come from a
   short inverter chain inside `track_hold` off the one `track` signal.
3. `vref` is a divider of two `rppd` from `vdd_cal` with a 2 pF MIM to vss, about 0.55 V, so
   that vref + env - envn lands near 0.65 V at a 390 mV swing, where the comparator's input
   pair works today. Both holds return to the same `vref`, so its level and slow noise are
   common to the two inputs at the compare.
4. The logic, the comparator and the swap are unchanged. The difference held per code is
   twice the present one (both peaks move with A), so the decision window at the PA input
   halves for the same comparator.

## What it costs

About 25 devices extracted on the detector, two switch pairs and two inverters per
track-and-hold, a divider and a MIM. The PMOS follower's gate and its coupling MIM add tank
capacitance of roughly the NMOS side's, about 30 to 60 fF, so the best code moves down by
one to two codes, which the bank range must absorb at slow_cold (best code 6 today). The
detector is drawn, so its layout grows and is extracted again. `decide`, the offset and noise
decks and `cal_yield`'s detector step change with it, and the model's envelope becomes
half the peak-to-peak swing times the gain.

## Checks it must pass

`detector_target` at every corner and at the three crossings, `cal_loss`, `decision` over 30
samples, `decision_corners`, `swapped_gain`, `bank_range`, `cal_yield`, and the drawn core's
DRC and LVS.

## Review

The review (cases 19 and 20 of the design review) found that a hold spanning `env` and `envn`
settles too slowly: it loads each node twice when the peaks move apart, and a bottom switch
drawn like the top one doubles the RC at slow_cold. The change therefore goes forward with both
bleeds near 40 uA and a bottom switch of about 0.4 kOhm at slow_cold, with `envn` placed at
0.8 V or above so that one wide PMOS can switch it. The PMOS replica's level, the follower's
power-down state and the `vref` divider were not in the reviewed text and must be set when the
change is built.
