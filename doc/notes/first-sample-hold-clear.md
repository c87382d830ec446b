# First sample from holds that power up at either rail

## What failed

A hold capacitor is reached only through its switches, so at power-up it sits wherever leakage
leaves it. `first_sample` starts both holds at vss in one copy of the detector, holds and
comparator, at the supply in a second, and compares hold A's first sample of code 8 with a third
copy whose holds have tracked since `cal_on` rose. With the four clocks of precharge that the
logic had, the start at the supply read 158.6 mV high at tt, because only the detector's 20 uA
bleed pulls 6.4 pF down and 80 ns is far too short for it. The start at vss read 0.84 mV short,
because the follower's last approach from below runs at its quiescent current.

| Start | Error at tt, four clocks, no clear |
|---|---|
| vss | -0.84 mV |
| vdd_cal | +158.6 mV |

## Fix

Each `track_hold` now has an `on` pin, tied to `cal_on`. While the calibrator is idle an NMOS
(1 by 0.5 um, driven from an inverter of `on`) holds the top plate at vss, so every calibration
starts from a hold below the envelope, which the follower charges in its strong direction. The
clamp opens when `cal_on` rises, 52 clocks before the holds first track. The precharge is also
longer: both holds now track over the last twelve clocks of the wait (240 ns), which leaves the
follower's slow small-signal tail well under the row.

| Corner | Error from vss | Error from vdd_cal |
|---|---|---|
| tt | +0.020 mV | +0.017 mV |
| ss, 1.08 V, 70 C, wcs | +0.031 mV | +0.028 mV |

The row `first_sample` holds the worse start to 0.5 mV. The bench waits 30 clocks from `cal_on`
instead of 52, because the holds are isolated (or clamped) until they track and the detector has
settled to 0.2 mV by then. At tt the full wait gave the same errors within 0.04 mV.

In `decide` the detector's `on` is high from the start, so the clamp never closes there. The
bench now starts both holds at vss (`.ic`), where the clear leaves them, and tracks for twelve
clocks as the logic does, so every step comes 160 ns later and the run is 1420 ns. With nominal
devices at slow_hot (`signoff sim signoff/latos.toml decide --corner slow_hot --samples 0`) the
steps hold 1.557 to -7.483 mV against 1.518 to -7.531 mV with the earlier 80 ns from the
operating point, and the figures are resolution 1.557 mV against 1.516 mV, swapped gain 0.924
against 0.924, and settling 1.148 mV against 0.688 mV.
