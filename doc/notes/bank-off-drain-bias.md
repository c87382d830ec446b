# Off drains of the bank below vss

## What failed

The first bank held its off drains at vdd/2 from one divider of two 104 kohm resistors shared by
all four bits. Each bit that is on loads that divider through its own 52 kohm pull-up, so the
shared node fell from 0.60 V at code 0 to 0.30 V at code 8 and 0.15 V at code 14. An off drain
then swung to about -0.15 V on every negative peak of the tank at tt, and its switch conducted
in reverse there.

## Fix

Each bit has its own divider of two 51 kohm `rppd`, so an off drain sits at vdd/2 whatever the
other bits do. A bit that is on draws about 24 uA through its upper resistor at 1.2 V. The row
`off_drain` reads the lowest off-drain voltage over the 16 codes of `sweep`, settled, and is 0.29
to 0.36 V on the extracted core in the clean-clone run of 9299630.

## What remains

Right after a bit switches, its drain still dips below vss for a few ns. It turns off from 0 V
and rises to vdd/2 through the divider, or it turns on over the 2 ns gate edge, while the tank
swings on its MIM. In the same run at tt the worst dip was -0.14 V, on bit 3 as the sweep stepped
from code 15 to code 0, and it lasted 6 ns. At 0.14 V neither the junction nor the switch
conducts noticeably, so the row starts 20 ns after each code change and counts the settled state.
