# No circuit slip yet moves a model figure past its limit

The specification asks for one planted circuit fault that moves a model figure. Four slips were
tried and none serves, so the item stays in the pending list.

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

A slip in the bank, the buffer or the detector would not reach the model's benches as drawn,
since they simulate the extraction of the GDS, and a layout slip is already the drawn core's
planted fault.
