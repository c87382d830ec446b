# CI time with the model benches

The clean-clone CI run of 9299630 took 1711 s on 8 cores, and its eight job slots were full from
the first bench to the last sample of decide: about 11,300 slot-seconds in 1455 s. The model
benches add about 1,500 slot-seconds (cal_yield's three offset seeds, noise and tank runs at three
corners, model_fit, phase_noise and the flow), which at full load is over three minutes of wall
time and would have taken CI past 30 minutes.

Three changes keep it near its old length. The detector-off pass of sweep steps every 75 ns
instead of 100 ns, which still leaves 48 ns for the tone fit. cal_yield runs its block simulations
side by side, because signoff queues it behind decide's 30 samples, where most slots are already
idle. The drawn core's configuration runs beside the whole circuit's instead of after it.

The offset bench's 30 samples cost about 40 CPU-minutes a corner, so they are recorded runs
(`make offset-corners`) and CI measures three seeds inside cal_yield.

It was not enough. The clean-clone CI run of db1875c took 2302 s: the whole circuit's rows 2002 s
and its two faults 274 s, with the drawn core's run inside that time. Every bench ran 15 to 20%
slower than in the run of 9299630 (one calibrate corner 1357 s against 1157 s, a decide sample
about 165 s against 135 s), and the last five decide samples took up to 289 s while cal_yield's
side-by-side runs held more processes than cores. signoff queues benches in the order of their
rows, so the model rows and decide's nominal corners run at the tail, behind the 30 samples. The
next steps are to run cal_yield's blocks one after another again and to cut the CPU of decide
and calibrate, which hold three quarters of the run.


The clean-clone CI run of b90af8b took 1692 s: the whole circuit's rows 1397 s and its three
faults 273 s, with the drawn core's run inside that time. Five changes cut the CPU of the long
benches:

| Bench | Change | Run, per corner or sample |
|---|---|---|
| `decide` | 40 ps steps instead of 20 ps, the tank read from its fitted harmonics; the run grew by 160 ns for the settled first sample (`doc/notes/decide-first-sample.md`) | about 165 s to 75 to 146 s |
| `calibrate` | manual mode follows `done` by 170 ns and the run stops after the last fixed code, instead of waiting to 2.32 us for the worst case | 1357 s to 1025 to 1145 s, the most at slow_cold, where done comes last |
| `startup` | the final swing read from 1.2 us, where it is within 0.01% of its value at 2.4 us at every corner, so the run ends at 1.3 us instead of 2.5 us | 314 to 361 s to 180 to 196 s |
| `sweep` | the detector-on pass starts at 1.0 us instead of 1.2 us | 945 to 1031 s to 836 to 888 s |
| `cal_yield` | the detector's gain run starts beside the offset runs instead of after them | 263 to 277 s to 227 to 229 s |

The rows read as before within a few hundredths, except `cal_loss` and `main`. The calibrated
amplitude is now read 120 to 165 ns after `done`, while the oscillator still recovers the last
tenth of a percent of the dip that the detector's power-down causes, so `cal_loss` reads 0.08 to
0.15 points higher (0.11, 0.17 and 2.28% against 0.03, 0.03 and 2.18%) and `main` 0.2 to 0.4 mV
lower. The reading errs on the side of the limit.

The three latos faults run side by side, and the bank fault's `cal_yield` at three corners sets
their 273 s.

That margin did not hold. The next clean-clone run, of 8f775ab, took 1965 s, with every bench 10
to 18% slower than in the run of b90af8b, `calibrate`'s deck unchanged among them, so the machine
itself was slower. Two more cuts went in:

| Bench | Change |
|---|---|
| `decide` | 50 ps steps, and the carrier runs alone for 160 ns instead of 200 ns, by which time the envelope is within 0.2 mV of its settled level; the run is 1260 ns |
| `sweep` | the detector-on pass starts at 0.9 us, where the swing is within 0.02% of its value at 1.2 us at slow_cold, and each code of the detector-off pass lasts 60 ns instead of 75 ns, which leaves 33 ns for the tone fit and 18 ns for the amplitude |

With the machine still in its slower state (`calibrate` 3635 slot-seconds against 3195 in the run
of b90af8b), the clean-clone run of db8e772 took 1646 s: the whole circuit's rows 1401 s and
its faults 224 s. The shorter tone window reads the stretch row `freq_pull` higher, 4.56, 3.07
and 5.04 ppm against 3.01, 2.10 and 3.43 ppm, because the oscillator is still settling from each
code's pull when the window ends. The other rows read as in the run of 8f775ab within a few
hundredths of their units.

The final clean-clone run of this round, of dc2cc3b, took 1748 s on a machine slower again
(`calibrate` 3836 slot-seconds): rows 1440 s and faults 287 s, with every simulated figure as in
the run of db8e772 (the logic testbench, on its regenerated tank, ran 2263 calibrations). A run of
ff4acd4, which changed only documents, took 1786 s. CI meets its 30-minute aim in these runs by
1 to 9%, less than the 15 to 20% by which the machine's speed has varied, so a slower day can
take it over. A further cut would have to come from `calibrate` (a third of the CPU), which
simulates the whole circuit from enable as the specification asks, or from `decide`'s 30
samples, whose 50 ps steps already sit at the resolution that the default tolerance allows.

## cal_yield with bounded spreads

cal_yield now draws its decision errors from four offset samples (seeds 1 to 4) in the short
form of `doc/notes/offset-short-sample.md`, and takes each spread at its one-sided 90% upper
bound, so that four samples cannot make the decision look better than it is. It runs 10 000
calibrations at the nominal tank and 10 000 with the coil and the PA input drawn, which add
about 5 s of Python, and it measures the tank again under swing
(`doc/notes/model-envelope-code.md`).

Run one process at a time at tt, on a machine at a load near 20, the bench took 644 s: four
offset samples of 102 s of CPU each on average, the tank under swing about 120 s, and the
oscillator swing, buffer, tank AC, noise and detector gain runs about 110 s. The long offset
sample took 138 s on the same machine against 60 to 110 s in CI, so in CI the bench should take
about 7 CPU-minutes a corner, a minute over its share. A fifth sample would add about 70 s, and
one sample fewer would widen the sigma bound from 2.27 to 3.08 times the sample's own. The bench
runs two ngspice processes at once (`CAL_YIELD_PARALLEL`, default 2), which keeps the four
corners' runs within eight cores at CI's tail.

At fast_hot seed 1 stops under trapezoidal integration at 2.30 us (node `ibias`, as in the
offset timestep note) and is run again by gear, which gives exactly the recorded 30-sample
figures of that seed. The stopped attempt and the rerun took 187 s of CPU together, so fast_hot's
bench costs about 85 s more than the other corners'.

## Four corners

The corner slow_hot (ss, 1.08 V, 70 C, worst-case passives) adds a fourth run of every corner
bench. `sweep` now starts its oscillator from a seeded motional current and reaches its first code
at 450 ns instead of 900 ns (its figures at tt agree with the run of dc2cc3b within 0.01 mV, and
`freq_pull`, which reads code 0 just after the step from code 15, moved from 4.56 to 5.61 ppm).
`cal_yield` runs four shortened offset samples per corner and measures the tank under swing, about
7 CPU-minutes a corner.

In the clean-clone run of commit 3ebdaef, on a machine with nothing else running, the drawn core's
configuration passed in about 7 minutes, `startup` took about 6 minutes a corner, `sweep` about 19
and `calibrate` about 31 to 36, all four corners side by side. That run had not finished when this
note was written, so its total is not given here. It is longer than the 29 minutes of the run of
dc2cc3b, so CI's 30-minute aim is not met with the fourth corner.

A run of the swing-following detector and the redrawn bank (commit ee6ec0b) was stopped: its
`calibrate` ran past 60 minutes a corner and its `sweep` past 45, because the second follower, the
holds' phase chains and the bank's separate slices roughly double the devices of every
whole-circuit bench. That circuit must cut its device count, or its benches their span, before it
comes into the product.

## The redrawn bank

The redrawn bank gives each of its fifteen unit slices its own switch, bias device and drain, so
its extraction adds about 50 MOS instances to every whole-circuit bench. In the clean-clone run of
commit b289780 CI took 5835 s on 8 cores: the whole circuit's rows 4502 s and its three faults
1297 s, with the drawn core's run inside that time. `calibrate` took 44 to 47 minutes a corner,
`sweep` 26 to 28 and `startup` 8, all four corners side by side. `sweep` now has a time-out of 60
minutes and `calibrate` one of 90, since on a loaded machine a sweep took 27 to 28 minutes against
the deck default's 30. `decide` tracks for the logic's twelve clocks from holds started at vss,
which makes each sample 160 ns longer (1420 ns).

CI is now about three times its 30-minute aim. What sets it is the whole-circuit transient at
10 ps steps from enable. In the first 150 ns of `sweep` at tt with the first bank, run by hand
with `rusage`, a timepoint took three Newton iterations of about 1.8 ms each, 88% of it in the
devices' evaluation. Halving that would take a longer step, which the resonator's integration
does not allow as the benches stand, or fewer devices in the extracted bank (its fingers as one
device each), which is not built.
