# Envelope detector gain

With a 10 um follower and a 54 fF coupling capacitor the detector gain was 0.47. Only 0.75 of the tank swing reached the gate, and the follower ran in moderate inversion during its short conduction pulse at each peak, so the source followed the gate peak with well under the 1/n slope of a follower at DC (0.88 at 20 uA).

The follower is now 40 um wide, the coupling capacitor 600 fF (0.95 of the swing at the gate) and the hold capacitor 1.35 pF, which holds the ripple low. Against the tank's positive peak the gain is 0.77 to 0.79 over the corners.

Note that the detector follows the positive peak. The class AB drain current puts a second harmonic of about 5% on the tank, and its phase turns as the code detunes the tank, so the positive peak moves differently from half the peak-to-peak swing. Near the best code the envelope moves only 0.53 to 0.55 times the change of half the peak-to-peak swing, and between neighbouring codes the ratio is uneven. The sweep prints both gains (`env_gain` against the positive peak, `env_gain_pp` against half the peak-to-peak swing).
