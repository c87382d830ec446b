# Benches without the top level's wire on osc

## What failed

The fixed codes of `calibrate` read 2.5, 3.8 and 1.6% below the same codes of `sweep` at tt,
slow_cold and fast_hot (clean-clone CI run of b90af8b), while inside `calibrate` the calibrated
code, read 120 ns after `done`, and the same code stepped in manual mode agreed within 0.1%. So
the two benches drove different tanks. The whole circuit (`circuits/latos.spice`) puts an
estimated 10 fF of wire on `osc` and 15 fF on `env`, and `sweep`, `startup`, the pole check and
the phase-noise and model benches, which build the oscillator and buffer themselves, had
neither. The 10 fF on `osc` alone lowers the oscillator's swing at tt from 348.3 to 344.9 mV
(`startup` run by hand with and without it), and the class AB buffer turns 1% of drive into
about 1.5% of tank swing. The bank at code 7 on the tank moved the swing by only 0.05%.

## Fix

The oscillator's load in `benches/osc_loop.py` (`osc_load`, which the phase-noise and model
benches now share) and the decks of `startup` and `sweep` carry the top level's wire loads. In the
clean-clone CI run of db8e772 the swing at `osc` reads 1.0% lower at every corner (344.9, 311.5
and 341.6 mV), the bondwire mode stays damped up to 32.3 mS at fast_hot, `model_agreement` is
0.80, 0.77 and 1.13%, and `sweep` reads 0.9, 1.5 and 0.6% above `calibrate`'s fixed codes at tt,
slow_cold and fast_hot. What remains of the difference has not been traced.
