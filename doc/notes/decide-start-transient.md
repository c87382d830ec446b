# decide's first samples 20 mV apart

The first cut of the replayed tank waveform in `decide` started the carrier at full swing at
t = 0. The envelope then took about 200 ns to settle, and the first held difference read -20 mV
for a 1.5 mV step, so the smallest ladder size failed at every corner. The same run at 10 ps
steps showed the same, so the step size was not the cause. The carrier now rises over its first
20 ns, as the buffer's does when it is enabled, and the first held difference is -0.24 mV.
