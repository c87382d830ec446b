# Decision missed in one mismatch sample

The first whole `signoff run` (commit 31de759) met `decision` in 29 of its 30 mismatch samples at
tt, with a worst case of 7.0 mV, but in sample 23 the comparator gave a low decision for every step
of the ladder (`resolution_mv = 99`). The spread of the other samples (1.4 to 7.0 mV) already
showed an offset well above the 0.9 mV sigma that the input pair was sized for.

A copy of sample 23 with the comparator's inner nodes saved showed the cause. The crossbar is open
during evaluation, so the input gates float, and when the tail falls from vdd the channel charge of
the 40 um2 input devices pulls both gates from 0.60 V down to about 0.20 V. The pair then evaluates
near threshold with little gain, and the 4 um by 0.25 um latch devices decide on their own mismatch.

Four changes were tried on sample 23, each over the whole ladder (1.5 to 7.5 mV):

| Change | Sample 23 |
|---|---|
| tail left floating in reset | 99 mV, worse |
| crossbar closed during evaluation | 99 mV |
| crossbar closed and tail floating | 99 mV |
| latch at 8 um by 0.5 um | 5.6 mV, and 1.4 to 5.6 mV over all 30 samples |
| latch at 12 um by 0.75 um | 4.2 mV, but 7.0 mV at slow_cold with no mismatch, where the latch was still resolving at the read |

The latch is now 8 um by 0.5 um. The floating-gate kick itself stays, and a comparator whose
gates keep more of their level through the evaluation would remove the latch from the offset; that
is a larger change of the block than this fix.

A later measurement of the comparator alone (`comparator-offset-measured.md`) does not bear out
the explanation above: holding the gates higher in evaluation made the offset worse.
