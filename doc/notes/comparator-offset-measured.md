# Comparator offset measured alone

The comparator's offset was measured on a short deck of its own, run once outside the project's
benches: the swap crossbar and StrongARM fed from two 2.5 pF holds driven from DC, a 0.4 mV
staircase of the difference, and the threshold found straight and swapped, over 12 mismatch seeds
at tt. The input-referred offset before swapping is 1.49 mV rms, against the 0.9 mV sigma of the
plan. Twelve seeds leave each figure below uncertain by about 20%.

| Variant | Offset rms (mV) |
|---|---|
| as drawn | 1.49 |
| input pair free of mismatch | 1.17 |
| latch free of mismatch | 1.17 |
| input pair 40 by 2 um | 1.48 |
| latch 16 by 0.5 um | 1.38 |
| 60 fF fixed on each gate, gates at 0.35 V in evaluation | 1.87 |
| 30 fF from the delayed clock to each gate, gates at 0.24 V | 1.12 |

In quadrature the input pair gives about 0.9 mV, which is what the kit's mismatch model predicts
for its 40 um2, the latch about 0.9 mV and the rest about 0.7 mV. This contradicts the first
explanation in `comparator-latch-offset.md`: gates held higher during evaluation make the offset
worse, not better, and gates pushed lower help until the comparator stops deciding (60 fF from
the clock). No resizing within the topology helps enough, so the comparator is unchanged.

The fix that reaches the plan's figure is an auto-zeroed preamplifier between the crossbar and
the latch (an NMOS pair of 8 by 1 um at 20 uA a side into 12 kohm of `rppd`, a gain near 4.8,
coupled to the latch's gates by 200 fF and zeroed during the existing input short). Its expected
residual is 0.35 to 0.65 mV rms. It changes the block's architecture and is not built. With the
swap, the decision over 30 mismatch samples still resolves within 4.5 mV, against the 7.5 mV limit.
