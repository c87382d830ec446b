# The circuit fault that moves a model figure

The planted fault is `tests/faults/bank_bits_reversed.patch`: the bank's subcircuit line lists its
bits from the LSB (`tank b0 b1 b2 b3`) while every instance wires them from the MSB. Inside the
bank the nets keep the names of the layout's pins, so LVS still matches, and signoff writes the
extracted bank with the schematic's port order, so every bench that places the bank sees the bit
reversal. The code that the calibrator sets then switches in other capacitors, and the tank's
amplitude over the 16 codes is no longer one hill. `cal_yield` at tt found the model's best code at
14 (the true code 7 reversed), the climb from code 8 stopped on a local peak 9.6% below it in every
draw, and `within_3pct_pct` read 0.0 against 99 (run by hand on a patched copy, before CI).
`model_fit` does not see the slip, since the model and the core agree on which code is best
whatever the wiring. The fault costs a run of `cal_yield` at each corner in the fault check.

Four slips were tried before this one and none served.

The oscillator's output pad resistor with its width and length swapped (about 22 kohm for 4 ohm)
stops the oscillator. The phase_noise bench then has no carrier and exits with an error, and
signoff's fault check counts an error as no change, so the fault is not caught. A slip that keeps
the oscillator running moves the Leeson estimate by 6 to 10 dB at most (the starving mirror at
half its current gave -145.7 dBc/Hz at slow_cold), against the 28 dB between -150 and -122.

The StrongARM's second input device drawn at half its length gave a 4.3 mV dead band at tt, and
drawn at a tenth of its width 8.2 mV, because the latch sets most of the comparator's offset. The
envelope steps by about 14 mV between the codes two and one away from the peak, so neither band
stops a climb far enough from the peak to lose 3%, and cal_yield stays met.

The hold capacitor drawn 4.08 um wide instead of 40.8 um (a tenth of its 2.5 pF) left the offset
bench's thresholds within 0.35 mV at fast_hot (nominal devices). Its bias of 0.30 mV asks the
present sample to beat the previous one by more, which makes the climb stop sooner and, at
fast_hot where codes 7 and 8 sit 0.7 mV apart in envelope, keeps it on code 8 more often, so
cal_yield would rise rather than fall.

A slip inside the bank, the buffer or the detector would not reach the model's benches as drawn,
since they simulate the extraction of the GDS, and a layout slip is already the drawn core's
planted fault. The port order of the subcircuit line is the one part of the drawn cells that the
schematic still sets.
