# Offset bench stops on a mismatch sample

The offset bench's transient stops with "timestep too small" at node ibias on a few mismatch
samples: tt sample 6 under trapezoidal integration while the bench was built, and slow_cold
sample 28 under gear in the recorded run of `make offset-corners`. The node is the bias line that
the detector's mirror and the bleed share with the bench's ideal 10 uA source, and the stop comes
at a clock edge late in the run. Gear with a relative tolerance of 1e-4 cleared the tt sample, and
that is what the bench uses. The slow_cold sample still stops, so its record holds 29 samples and
says so. cal_yield measures seeds 1 to 4 in the short form, which integrates by the trapezoidal
rule and reruns a stopped sample by gear. At fast_hot seed 1 stopped under trapezoidal
integration and ran through by gear; the other eleven samples at tt, slow_cold and fast_hot ran
through as they were.
