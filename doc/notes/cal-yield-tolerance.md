# Calibration yield with the off-chip parts' tolerances

`cal_yield` judges the climb on one tank per corner, and a chip meets its own tank coil and PA
input. The bench therefore runs a second set of 10 000 model calibrations in which each
calibration draws the coil's inductance uniformly within 5% (its 7.79 ohm series loss kept) and
the PA input's capacitance within 10%, with the same decision errors as the first set. Each
calibration is judged against its own tank's best code. The tanks are the measured admittances
of the corner with the change of the two parts' own admittances added at each harmonic
(`model.retuned`), so no simulation is added.

The figures below are from the model with its tank measured under swing
(`doc/notes/model-envelope-code.md`) and the bench's own decision errors, four short offset
samples at their 90% upper bounds. At tt the drawn parts move the tank's peak from code 7 to
anywhere from code 4 to 9.

| Figure (10 000 calibrations) | tt | slow_cold | fast_hot |
|---|---|---|---|
| `within_3pct_pct`, nominal parts | 100.00% (99.96 to 100.00%) | 100.00% (99.96 to 100.00%) | 100.00% (99.96 to 100.00%) |
| `tolerance_within_3pct_pct` | 99.32% (99.14 to 99.47%) | 99.70% (99.57 to 99.80%) | 95.94% (95.53 to 96.32%) |
| `tolerance_exact_within_3pct_pct`, decisions without error | 98.45% | 98.57% | 99.94% |
| `tolerance_worst_loss_pct` | 5.22% | 3.80% | 11.04% |
| offset sigma drawn (sample of four) | 3.38 mV (1.49) | 3.07 mV (1.36) | 3.92 mV (1.73) |

The row `cal_yield_tolerance` is missed at fast_hot, where the decision is what loses. Four
samples bound the offset's sigma at 2.27 times their own, and a dead band near 10 mV stops some
climbs several codes short. To see how much of the miss is the small count, the blocks that the
runs saved (tank admittances small and large, buffer currents, swing and detector gain) were
replayed outside the bench with the thresholds of the recorded 30-sample runs
(`runs/offset-CORNER.txt`, the deck's long form, 29 samples at slow_cold):

| Decision errors | tt nominal | tt tolerance | slow_cold tolerance | fast_hot nominal | fast_hot tolerance |
|---|---|---|---|---|---|
| 30 samples, as measured | 100.00% | 99.43% | 99.25% | 100.00% | 99.81% |
| 30 samples, 90% bounds | 100.00% | 99.45% | 99.43% | 100.00% | 99.43% |
| the bench's four samples, 90% bounds | 100.00% | 99.32% | 99.70% | 100.00% | 95.94% |

At tt and slow_cold the climb loses even with exact decisions, since it then always stops on the envelope's
own best code, which lies about half a code below the amplitude's (the design review's case 18).
Where a draw puts the amplitude's peak between two codes, the envelope's best code is the lower
one and can be 3 to 5% down. The decision errors let some climbs run one code further, which
helps here by chance. The swing-following detector (`doc/notes/detector-swing-change.md`)
removes the lean.

Note that a wider bound does not always lower the yield. With the small-signal tank at
fast_hot's nominal parts, the wider dead band of four samples stopped more climbs on the best
code, 99.81% against 99.27% with the 30 samples. The bound makes the spreads honest, not the
yield a lower bound.
