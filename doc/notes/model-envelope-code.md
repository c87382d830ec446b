# The model's envelope against the drawn core, code by code

`model_fit` steps the drawn core through the 16 codes with the detector on, as the climb sees
the tank, and compares the model's amplitude and envelope with it at every code. The model's
envelope is a change from the detector's rest level, so the two envelopes are compared from
their values at the core's best envelope code. The core's envelope is read at `env` with the
15 fF wire as its only load, as the detector gain run that the model takes its gain from, and
not through a hold.

| Figure | tt | fast_hot |
|---|---|---|
| `best_error_pct` (detector off, best code) | 0.80% | 1.13% |
| `worst_amplitude_error_pct` | 2.43% (code 11) | 2.30% (code 12) |
| `worst_envelope_error_mv` | 6.93 mV (code 15) | 3.87 mV (code 15) |
| `worst_envelope_step_error_mv` | 1.76 mV (code 11 to 12) | 1.38 mV (code 11 to 12) |
| core's envelope best code | 7 | 7 |
| model's envelope best code | 7 | 8 |

At fast_hot the core's envelope is 0.43 mV higher at code 7 than at code 8 and the model's is
0.71 mV higher at code 8, so `model_env_code` is missed there. Near the peak an envelope step
of the model is within about 1.1 mV of the core's, which is more than the difference that
decides the order.

The model's amplitude error depends on the side of the peak. It is -0.5% at codes 0 to 3, 0.5%
at code 7, 1.4% at code 8 and 2.2 to 2.3% at codes 10 to 15, at both corners. The largest
single jump (0.85%) is from code 7 to code 8, where bits 0 to 2 turn off and bit 3 turns on.
Two causes were ruled out at fast_hot:

- Settling of the core run. Within each 50 ns code the amplitude is settled within 0.02% from
  20 ns on, and the envelopes of codes 7 and 8 keep their order (0.49 mV at 30 ns, 0.44 mV at
  48 ns).
- The buffer's large-signal current. The buffer was driven at the oscillator's swing with its
  tank node held at the model's own tank waveform of each code, and the part of its current
  that its small-signal output admittance does not explain (about 1.3% of the fundamental, in
  quadrature) was put back into the model. That moved every code's error by about -1.3% and
  left the jump from code 7 to code 8 as it was.

The tank's admittance is taken by small-signal AC at the operating point, so the bank and the
detector are linearised at zero swing. Their large-signal behaviour under 380 mV of swing
(the off drains' junctions, the on switches, the follower conducting at the peaks) is the
remaining suspect and has not been measured. The swing-following detector changes the
envelope's shape and would need the same check.
