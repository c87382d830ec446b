# Calibration yield with the off-chip parts' tolerances

`cal_yield` judges the climb on one tank per corner, and a chip meets its own tank coil and PA
input. The bench therefore runs a second set of 10 000 model calibrations in which each
calibration draws the coil's inductance uniformly within 5% (its 7.79 ohm series loss kept) and
the PA input's capacitance within 10%, with the same decision errors as the first set. Each
calibration is judged against its own tank's best code. The tanks are the measured admittances
of the corner with the change of the two parts' own admittances added at each harmonic
(`model.retuned`), so no simulation is added.

At tt the drawn parts move the tank's peak from code 7 to anywhere from code 4 to 9. The
decision errors are those of the bench, four short offset samples at their 90% upper bounds.

| Figure (10 000 calibrations) | tt | fast_hot |
|---|---|---|
| `within_3pct_pct`, nominal parts | 100.00% (99.96 to 100.00%) | 99.81% (99.70 to 99.89%) |
| `tolerance_within_3pct_pct` | 98.98% (98.76 to 99.17%) | 96.08% (95.68 to 96.45%) |
| `tolerance_exact_within_3pct_pct`, decisions without error | 98.08% | 99.94% |
| `tolerance_worst_loss_pct` | 6.34% | 13.58% |
| offset sigma drawn (sample of four) | 3.38 mV (1.49) | 3.92 mV (1.73) |

The row `cal_yield_tolerance` is missed at both corners, for two reasons.

At tt the climb loses even with exact decisions, since it then always stops on the envelope's own
best code, which lies about half a code below the amplitude's (the design review's case 18).
Where a draw puts the amplitude's peak between two codes, the envelope's best code is the lower
one and can be 3 to 6% down. The swing-following detector
(`doc/notes/detector-swing-change.md`) removes the lean.

At fast_hot the decision is what loses. Four samples bound the offset's sigma at 2.27 times
their own, and a dead band of 10 mV stops some climbs several codes short. To see how much of
the miss is the small count, the blocks that the two runs saved (tank admittances, buffer
currents, swing and detector gain) were replayed outside the bench with the thresholds of the
recorded 30-sample runs (`runs/offset-CORNER.txt`, the deck's long form):

| Decision errors | tt nominal | tt tolerance | fast_hot nominal | fast_hot tolerance |
|---|---|---|---|---|
| 30 samples, as measured | 100.00% | 99.26% | 99.27% | 99.81% |
| 30 samples, 90% bounds | 100.00% | 99.34% | 99.41% | 99.46% |
| the bench's four samples, 90% bounds | 100.00% | 98.98% | 99.81% | 96.08% |

Note that a wider bound does not always lower the yield. At fast_hot's nominal tank the wider
dead band stops more climbs on the best code, so the four-sample figure (99.81%) is higher than
the 30-sample one (99.27%). The bound makes the spreads honest, not the yield a lower bound.
