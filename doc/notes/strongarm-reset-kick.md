# StrongARM reset kick on the crossbar

In the first cut the crossbar opened on the same edge that put the comparator into reset, as the calibration timing asks (`clk` and `straight` fall together). At the end of an evaluation both input devices are in triode with their drains and tail near 0 V. When the reset pulled the drains to vdd, the channels dragged the floating gates up with them, to about 1.5 V. The short then joined the two gates at that level, and the next crossbar connection dumped the charge onto the hold capacitors (30 mV common mode and several mV of difference, so the held samples were ruined).

Two changes fixed it. The crossbar enables now fall 1 to 3 ns after `straight` or `cross` (two long-channel inverters on the falling edge only), so the gates stay on the hold capacitors until the reset is over and the charge drawn in evaluation comes back. The tail is also reset to vdd. Left floating, it crept up in subthreshold for tens of nanoseconds, so the gate charge had not returned when the crossbar opened (3 mV lost on each hold). With the tail at vdd the input pair is cut off in reset, which also lowers the input capacitance that the crossbar sees to about 120 fF.

With the tail reset to vdd, the first mismatch samples missed every step in one of the two compares. The falling tail kicks both gates down by about 180 mV at the start of each evaluation, and the gates were then pulling back to the hold capacitors through the crossbar during the decision. A 2% mismatch between the crossbar paths became 4 mV of offset that changed sign with the crossbar setting. The crossbar is now open while `clk` is high (the enables take `clk` as a NOR input, and the tail and reset devices get `clk` four gates later), so the gates float through the evaluation. Each keeps its charge and comes back to the held value once the reset has restored the pair.
