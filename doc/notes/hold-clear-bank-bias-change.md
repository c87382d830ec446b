# Proposed changes: holds cleared while idle, and the bank biased slice by slice

Both changes are proposed for review before they are built. They go in beside the
swing-following detector (`doc/notes/detector-swing-change.md`, review cases 19 and 20), whose
holds sample env minus envn on their bottom plates.

## Holds cleared while the calibrator is idle

A hold capacitor is reached only through its switches, so at power-up it sits wherever leakage
left it. At ss, 1.08 V and 70 C with worst-case passives the operating point leaves both holds at
0.862 V, above the envelope, and the first sample of code 8 reads 65 mV high because only the
detector's bleed can pull the envelope back down. The climb then freezes on code 8, 11.9% below
the best fixed code.

Each `track_hold` gets an `on` pin, tied to the calibrator's `cal_on`. An internal inverter makes
`onb`, and an NMOS clamp (1 um by 0.5 um, long so that its leakage at fast_hot stays well under a
nanoampere) from the top plate (`vhold`) to vss conducts while `onb` is high. With `cal_on` low
(reset, `en` low, manual mode and after `done`) the top plate is held at vss. Its bottom plate sits
on `vref` whenever the hold is not tracking, so the capacitor holds vss minus vref, about
-0.55 V, whatever the power-up state was.

`cal_on` rises on the first clock after `en`, so the clamp opens 63 clocks before the holds first
track. When both holds track over the last four clocks of the wait, the capacitor has to go from
-0.55 V to env minus envn (about +0.6 to +0.8 V). That pulls env down and envn up, which is the
direction in which each follower is strong (the NMOS follower sources, the PMOS follower sinks), so
the precharge no longer depends on the bleeds. With the bottom switch of review case 19 (about
4 kOhm in all, 10 ns) the 80 ns precharge leaves about 0.25 mV of the 1.3 V step.

The clamp serves the present detector as well, whose holds return to vss: they start at vss,
below the envelope, and the NMOS follower charges them quickly.

Cost per hold: one inverter and one small NMOS. The clamp is off through the whole calibration.
Its off leakage (gate at 0 V, drain at 0.6 to 1.2 V) and its gate overlap on `vhold` are matched
between the two holds.

## Bank biased slice by slice

Today each bit has one 51 kohm divider and one drain bus that joins the drains of all its slices.
The buses put 12.8 to 40.1 fF on the drains and couple 4.7 to 9.7 fF to their neighbours, so the
extracted steps run from 17 to 47 fF, and the dividers draw static current through every bit that
is on (about 80 uA at code 7).

In the new bank every slice is the same: a 4.8 um MIM from `tank` to its own drain `d`, a 12 um
by 0.13 um NMOS switch from `d` to vss, and its own drain resistor `Rd` (rppd 0.5 um by 100 um, about 52 kohm at 260 ohm a square) from
`d` to the bit's bias line `m`. No two slices share a drain. Each bit's `m` is made by a PMOS
(1 um by 0.13 um) from vdd to a resistor R1 (rppd 0.5 um by 200 um, about 104 kohm) into `m`, and R2 (the same)
from `m` to vss. The PMOS gate is the bit's own drive `b` (high for a bit that is on).

| Bit state | PMOS | `m` | Static current of the bit |
|---|---|---|---|
| off (`b` low) | on | vdd/2 (0.54 to 0.66 V) | vdd / (R1 + R2), about 6 uA |
| on (`b` high) | off | 0 V through R2 | none |

So an off drain sits at vdd/2, as the plan sets it for the oxide at fast_hot and for half the
switch-on kick, and a bit that is on draws nothing. `m` is a DC line behind `Rd` and runs over its
own slices only, with vss shields beside it. Each slice's RF path gets via arrays and a wide
riser, and the switch sources a wide vss strap tapped at every slice.

An off slice loses Q in `Rd` beside its drain's capacitance (MIM in series with junction and
wire, about 50 fF at the drain): about 2 pi 2.48 GHz 52 kohm 50 fF, a Q near 40 for every slice
alike, where a bit's shared 51 kohm divider today loads bit 3's merged drains with a Q near 6.
When a bit turns off, its drains recharge from 0 V to vdd/2 through `Rd` and R1 with a time
constant near 52 kohm times 50 fF per slice (2.6 ns) plus R1 and R2 in parallel (52 kohm) times the bit's slices, up to about 21 ns for bit 3.

As built, each drain reaches `m` through a 0.15 um by 2 um NMOS with its gate on vdd rather than
through `Rd`, the unit MIM is 5.1 um and R1 and R2 are 0.5 um by 100 um (see "Bank steps below
the climb's floor"). The PMOS into R1 takes the bit's slowed gate.

## Review and what was built

The change was reviewed before it was built (cases 31 to 34 of the design review). The review
found the four-clock precharge too short from the cleared level, because both holds track at once
and the followers' last approach runs at their bleed current, so the precharge became 12 clocks.
It also corrected the step and the off slice's Q given above: each drain's own resistor end adds
about 5 fF, which takes the step at fast_hot below x = 0.18 with a 4.8 um MIM, and an off slice
seen from the tank has a Q of 15 to 19, not 40.

The clear is built and is in the product. A bank built with the review's fixes (a 5.1 um unit,
each drain biased through a weak 0.15 by 2 um NMOS instead of the resistor) passed the drawn
core's sign-off at four corners and is merged with the present detector. Its whole-circuit
figures are in "Bank steps below the climb's floor" (doc/notes/bank-step-slices.md).
