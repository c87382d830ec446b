# Flicker corner of the phase-noise estimate

The `phase_noise` bench sweeps `.noise` of the closed network from 1 kHz to 1 GHz, referred to the
source in series with the motional branch, but below a few MHz that spectrum is not the
sustaining amplifier's. At 100 kHz it lies 38 to 39 dB above the density at the carrier, and 99%
or more of it is the thermal noise of the 56 kohm feedback resistor (4kTR, 9.3e-16 V^2/Hz). At low
frequency the gate follows `osc` through that resistor, so its noise stands across the resonator's
port until C1 and C2 shunt it above a few MHz. That is bias noise at the offset frequency itself,
not 1/f noise mixed up to the carrier, and a corner read off that spectrum would land near 1 GHz.
We take the corner of the noise that reaches the resonator at the carrier instead. For every
device the sweep gives its flicker over the channel noise at the same place in the same device, a
ratio that the network cannot change. Each ratio is weighted by that channel noise's share of all
the series noise at the carrier, and the corner is where the weighted sum is 1 (the density twice
its white floor), interpolated in log-log between sweep points. The sum falls exactly as 1/f. The
inverter's PMOS (6.1 to 6.5 MHz on its own) and NMOS (4.7 to 5.2 MHz) carry nearly all of it, and
the corner is 3.2 to 3.7 MHz over the four corners. Applying the inverter's own corner (about
6 MHz) to the whole floor would count the noise of Rx and the pad resistors as flicker too, and
read about 1.7 dB higher at 1 MHz. Note that ngspice's input noise reads low where the gain to
`v(m1,m2)` is under 1e-10 (below about 30 kHz here), which the per-device ratios do not use. The
figure leaves out the flicker of the starving source and the bias devices (corners of 0.5 to
1.2 MHz at tt), which reaches the carrier through the current and the amplitude rather than
through the resonator, so it gets almost no weight. Its corners are also those of the DC operating
point, not of the full swing. Leeson's factor assumes that all of the flicker is upconverted, while
a symmetric waveform upconverts less, so below the corner the estimate leans pessimistic.
