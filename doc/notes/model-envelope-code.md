# The model's envelope against the drawn core, code by code

`model_fit` steps the drawn core through the 16 codes with the detector on, as the climb sees
the tank, and compares the model's amplitude and envelope with it at every code. The model's
envelope is a change from the detector's rest level, so the two envelopes are compared from
their values at the core's best envelope code. The core's envelope is read at `env` with the
15 fF wire as its only load, as the detector gain run that the model takes its gain from, and
not through a hold.

| Figure, small-signal tank | tt | fast_hot |
|---|---|---|
| `best_error_pct` (detector off, best code) | 0.80% | 1.13% |
| `worst_amplitude_error_pct` | 2.43% (code 11) | 2.30% (code 12) |
| `worst_envelope_error_mv` | 6.93 mV (code 15) | 3.87 mV (code 15) |
| `worst_envelope_step_error_mv` | 1.76 mV (code 11 to 12) | 1.38 mV (code 11 to 12) |
| core's envelope best code | 7 | 7 |
| model's envelope best code | 7 | 8 |

At fast_hot the core's envelope is 0.43 mV higher at code 7 than at code 8 and the model's is
0.71 mV higher at code 8, so with the small-signal tank `model_env_code` was missed there. Near
the peak an envelope step of the model was within about 1.1 mV of the core's, more than the
difference that decides the order.

The model's amplitude error depended on the side of the peak. It was -0.5% at codes 0 to 3, 0.5%
at code 7, 1.4% at code 8 and 2.2 to 2.3% at codes 10 to 15, at both corners. The largest
single jump (0.85%) was from code 7 to code 8, where bits 0 to 2 turn off and bit 3 turns on.
Two causes were ruled out at fast_hot:

- Settling of the core run. Within each 50 ns code the amplitude is settled within 0.02% from
  20 ns on, and the envelopes of codes 7 and 8 keep their order (0.49 mV at 30 ns, 0.44 mV at
  48 ns).
- The buffer's large-signal current. The buffer was driven at the oscillator's swing with its
  tank node held at the model's own tank waveform of each code, and the part of its current
  that its small-signal output admittance does not explain (about 1.3% of the fundamental, in
  quadrature) was put back into the model. That moved every code's error by about -1.3% and
  left the jump from code 7 to code 8 as it was.

The tank's admittance was taken by small-signal AC at the operating point, so the bank and the
detector were linearised at zero swing. Measured again under swing, they explain the tilt. The
bank, the detector, the coil and the PA input were driven from an ideal source holding the tank
at the supply plus the model's own waveform of each code, the codes stepped in one run, and the
current's harmonics over the voltage's gave each code's admittance. Beside the small-signal
admittance its real part is 1% lower below the peak and 1% higher above it, and its imaginary
part is up to 2% of the real part higher near the peak. With this admittance and the buffer's own
small-signal admittance the model's amplitude error at fast_hot is 0.4% at code 0, 1.1% at code
7, 1.3% at code 8 and 0.9% at code 15, and the envelope's best code is 7, as the core's.

The model now takes its tank this way (`model_blocks.large_signal_tanks`). The detector-off tank
takes the same change from small to large signal as the detector-on one, which leaves the
detector's own share at its small-signal value there. The large-signal run holds each code for
30 ns and fits its last 8 ns.

| Figure (fast_hot) | small-signal tank | tank under swing |
|---|---|---|
| `best_error_pct` | 1.13% | 1.11% |
| `worst_amplitude_error_pct` | 2.30% (code 12) | 1.38% (code 9) |
| `worst_envelope_step_error_mv` | 1.38 mV | 1.40 mV (code 11 to 12) |
| envelope, code 7 minus code 8 (core: +0.43 mV) | -0.71 mV | +0.82 mV |
| `envelope_code_error` | 1 | 0 |

The envelope steps away from the peak still differ by up to 1.4 mV, so an ordering that is
decided by less than that can still go either way. The swing-following detector changes the
envelope's shape and would need the same check.
