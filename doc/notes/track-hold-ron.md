# Track-and-hold on-resistance at slow_cold

A minimum-length transmission gate has a deep on-resistance peak at mid-rail at slow_cold (1.08 V, 0 C), where the thresholds of both devices add up to nearly the supply. With 3 um and 6 um devices it reached 7.7 kohm at 0.5 V, a 17 ns time constant with the hold capacitor, which is too slow for 40 ns of tracking. The envelope sits near 0.57 V. The NMOS now uses L = 0.35 um, where the kit's threshold is 0.1 V lower than at minimum length, and the peak is about 3.3 kohm. The gate alone is then too fast at fast_hot (400 ohm), so 400 ohm of rppd in series keeps the on-resistance times the hold capacitance above 1 ns there.
