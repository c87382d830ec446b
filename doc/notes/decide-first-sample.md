# decide's first sample

## What failed

`decide` started both holds tracking at 0 ns, while the carrier came up over its first 20 ns,
and let A hold its first sample at 120 ns. The detector's bias takes about 200 ns to settle
after the carrier comes up, and the holds' 5 pF on its output slowed it further, so A's first
sample read about 1 mV above the later samples of the same drive (sample 1 of the clean-clone
CI run of db1875c: 692.07 mV at 120 ns against 690.98 mV at 280 ns). The first step, 1.5 mV up
at the tank, then held only 0.16 to 0.4 of its difference (-0.18 to -0.33 mV over the 30
samples, where step 2, the same size down, held about -1.3 mV), and some mismatch samples
decided it wrong.

The chip does not meet this. Its detector runs through the 64-clock wait, and the holds only
track over the wait's last four clocks, so they connect to a settled envelope.

## Fix

The carrier now runs alone for 160 ns with both holds idle, by which time the envelope is
within 0.2 mV of its settled level. Both holds then track with straight high, A holds, the tank
steps 20 ns later and B tracks on for two more clocks, which is the logic's own first step. The
tracking lasted 80 ns when this was written and is now the logic's twelve clocks
(`doc/notes/first-sample-hold-clear.md`). At tt with nominal devices the first step holds -1.16 mV, and A's first sample reads 0.05
to 0.23 mV below its later samples of the same drive, close to the 0.3 mV that the holds'
connection costs in `calibrate` at tt.

The run grew from 1140 to 1260 ns. To pay for it, the bench steps at 50 ps instead of 20 ps. At
40 ps the held differences of all ten steps moved by under 0.03 mV against 20 ps, and at 50 ps by
under 0.08 mV against 40 ps, which is inside the 0.1 mV that two 40 ps runs differing only in
their lead-in already showed, the default relative tolerance's share. The tank is read from its
fitted harmonics, since at 50 ps the highest sample can sit 7% below the crest, and the
envelope's settling from averages over five carrier periods, since one period holds too few
points.
