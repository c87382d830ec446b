# Drain buses of the capacitor bank

Each bit of `cap_bank` joins the drains of its slices on a Metal3 bus that runs along the array to the bit's vdd/2 divider. An off bit sees its MIM in series with the capacitance of that drain node, so every fF on the bus raises the off capacitance and shrinks the step. The slice's own switch junctions are about 9 fF, against a 32.5 fF MIM.

In the first layout the four drain buses ran at a 0.6 um pitch, and extraction put 11 to 20 fF between neighbouring buses (20 fF between `d2` and `d3`) and 23 fF from `d3` to `vss`. The buses now run at a 1.5 um pitch with 0.21 um Metal3, and the gate buses at 1.0 um. This brought the coupling between neighbouring drain buses down to 5 to 9 fF, at the cost of a MIM row 4 um higher. The bank's total wiring capacitance fell from 290 to 253 fF.

| Bank step, small signal at 2.48 GHz (fF) | tt | slow_cold | fast_hot |
|---|---|---|---|
| per-bit schematic with estimated wire loads | 25.4 | 28.3 | 22.5 |
| unit slices, schematic, no wire loads | 26.3 | 29.2 | 23.3 |
| unit slices, extracted | 24.3 | 27.2 | 21.5 |
| unit slices with 4.8 um MIMs, extracted | 27.0 | 30.1 | 23.9 |

The extracted step with 4.6 um MIMs was about 4% below the original schematic's, which left one code detuning the tank by only about x = 0.17 at fast_hot. Part of the loss is the switch itself: the extracted drain area is 2.28 um2 a slice, against the 1.56 um2 written in the schematic. The unit MIM is now drawn 4.8 um square, which brings the extracted step 11% up.

The step is the average of code 15 less code 0 over 15 codes, at 2.48 GHz with the tank at vdd. It was taken by a short AC deck of the bank alone, run once at each corner through signoff's extraction and not kept among the benches. The whole-circuit `sweep` and `core_sweep` show the step's effect on the tank.
