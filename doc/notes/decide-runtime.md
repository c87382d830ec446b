# Run time of the decide bench

With the detector fed by the 2.479 GHz carrier, a 1.55 us ladder of seven step sizes at 10 ps steps took 11.5 minutes, and about 90% of the time went to evaluating the transistor models. The bench has no resonator, so the 10 ps limit of the RF benches is not needed there: with 40 ps steps the held differences move by under 0.1 mV against the 10 ps run. The ladder was also cut to five sizes (1.5 to 7.5 mV), and the delay gates of the kit in the comparator's enable logic were replaced by four long-channel inverters. One run now takes under 2 minutes at one corner.
