# calibrate's manual-mode timer stopped at man

## What failed

The first cut of the timer that starts `calibrate`'s fixed codes once the calibration is done
charged its capacitor only while `done` was high. Raising `man` clears the logic, so `done`
fell one clock after `man` rose, the timer froze at 0.100 V (100 ns after `done`), `code_in0`
sat at half the supply and the count never went on. The run then went to its 2.7 us bound, and
the post script stopped on its check that the code pins read 1 in the second fixed-code window
(the by-hand run at tt before commit 0054ffa).

## Fix

The timer's current is switched by the larger of `done` and 100 vdd/2 times its own voltage, which
reaches the switching level at 10 ns, so from then on the timer keeps itself running whatever
`done` does. The post script still checks the code
pins in every fixed-code window, and that `man` rises only after the calibrated window ends.
