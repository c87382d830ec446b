# The model's tank missed the detector's load

The first cut of the model built each code's tank from the buffer, the bank, the coil and the PA
input, and put the best code at 9 with 409 mV at tt. A short run of the drawn core at code 9 gave
362.8 mV, a 12.9% error, and the extracted sweep peaks at code 7. The envelope detector hangs on
the tank through its 20 by 20 um coupling capacitor into the follower's gate, about 1.6 codes of
capacitance, and it was missing from the model's tank. With the detector in place (off, as after
calibration) the model's best code is 7 at 408.6 mV against 401.6 mV on the core, 1.7%.

We also tried taking the fundamental admittance under a forced 0.4 V swing instead of at the
operating point, since the off switches' drain junctions see the whole swing. It moved the peak by
about a tenth of a code and cost a minute a corner, so the model keeps the small-signal tank.
