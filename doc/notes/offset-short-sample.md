# A shorter offset sample

cal_yield measures the decision's thresholds on mismatch samples of `benches/offset.sp` at
its own corner. A sample of the deck as the recorded 30-sample runs had it took 104,000 Newton
iterations (22,570 accepted time points) at tt, and 60 to 110 s of CPU in CI. Nine tenths of
the load time is device evaluation, and four fifths of the time points sit within 5 ns of a
control edge (track, straight, cross and the two clocks of every step) or of the latch's
decision. The time between edges already runs at the 1 ns step limit.

## What was tried

| Change | Iterations | Thresholds against the deck as it was |
|---|---|---|
| none (gear, 3380 ns) | 104,170 | |
| largest step 5 ns instead of 1 ns | 102,561 | all four moved by 0.006 to 0.009 mV |
| reltol 3e-4 | 76,851 | swapped thresholds moved by 0.06 and 0.13 mV |
| trtol 20 | 79,778 | swapped thresholds moved by up to 0.06 mV |
| trapezoidal integration | 81,461 | within 0.0011 mV |
| the swapped searches started from the straight ones (28 steps) | not run to the end | moved by 0.04 to 0.16 mV |

Runs were made on mismatch seed 1 at tt. The minimum time step (`tran 20p`) changed nothing,
because the steps are set by the tolerance.

The last row failed for a reason worth knowing. The deck runs its four searches in turn, so a
step of the straight search with B present always follows a step of the swapped search with A
present, and so on around the four. Starting the swapped searches from minus the straight
thresholds, after the straight searches had finished, needs the two straight searches to run
in turn with each other. Their steps then followed a step whose held difference had the
opposite sign, and the thresholds moved by about 0.037 mV for each mV of the previous step's
held difference (straight with B present: -1.764 to -1.903 mV, with the previous difference
going from +1.89 to -1.90 mV). Each step's threshold carries what the previous step's compares
left on the comparator's gates and through them on the held sample. The split between the two
orders in the recorded runs (straight with A present about 12% above B) comes mostly from this,
since each order has a different predecessor. The model does not carry the effect. In a climb
the previous step's difference is the previous code's envelope step, a few mV, so it is worth
about 0.1 to 0.3 mV, of the order of the residual.

## The short sample

The deck keeps its four searches, their order and their eight trials, and now integrates by the
trapezoidal rule and ends with the last step's decision (3340 ns). `decision_stats` runs a sample
again by gear where trapezoidal integration stops with "timestep too small", as it did on one
sample of 30 when the bench was built.

`make offset-forms` runs both forms on seeds 1 to 4 at tt (`runs/offset-forms-tt.txt`). The
short sample took 75% of the long one's CPU (104 s against 138 s on average, on a machine
shared with other runs). On seeds 1 to 3 every threshold agrees within 0.003 mV and the swapped
gain within 0.0003. On seed 4 the straight threshold with A present moved by 0.064 mV, one
bracket of its search: one trial landed within a few microvolts of the threshold and decided the
other way, so the search ended one bracket higher. That is the search's own resolution (0.0625
mV), and it moved the offset by 0.032 mV and the residual by 0.016 mV on that seed.
