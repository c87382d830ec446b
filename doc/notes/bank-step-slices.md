# Bank steps below the climb's floor

## What failed

The climb needs every code to detune the tank by at least x = 2 Q df/f = 0.18, or it can split
two codes short of the peak. The row `bank_step` reads the extracted bank's step per code from
the tank's admittance at 2.48 GHz (buffer, detector, coil and PA input in place) and judges the
smallest one. On the first drawn bank it missed at tt: steps from 19.6 to 43.2 fF, x = 0.155 at
the smallest, DNL +0.60 and -0.27 (`signoff sim signoff/core.toml bank_step --corner tt`).

Each bit joined the drains of its slices on one Metal3 bus with its own divider. Those buses put
13 to 40 fF on the drains, more on the high bits, and neighbouring buses coupled, which loads an
off drain only while its neighbour is on. So the step depended on which bits switched. The
dividers also drew about 24 uA through every bit that was on. The RF path of every slice went
through single via cuts and a 0.21 um Metal4 riser, and the sources returned on a 0.6 um Metal1
rail with one pin, which `layout/series_resistance.py` puts at 47 to 65 ohm a slice beside a
53 ohm switch.

## Fix

Every slice is now the same and has its own drain. The 5.1 um MIM sits over its 12 um switch,
and the drain climbs to the bottom plate through via arrays (12 Via1, 12 Via2, 18 Via3 and 18
Via4 cuts). The sources go into a Metal1 and Metal2 strap, 1.6 um high, tapped under every
slice and pinned at both ends.

The off drain is biased from the bit's bias line through a 0.15 um by 2 um NMOS with its gate
on vdd, not through a 52 kohm rppd. Near vdd/2 the device is about 120 kohm with under 2 fF of
channel on the drain. A single off slice (schematic, 5.0 um MIM, tt) showed 7.4 fF and 5.5 uS to
the tank through it, against 9.5 fF and 11.4 uS through the rppd, whose end capacitance is in
the kit's model. A
weak PMOS with its gate on vss held the drain as well on paper but did not recharge it: at
slow_cold the drain had not left 0 V 100 ns after the bit turned off. The bias line of each bit
is vdd/2 from two 52 kohm rppd while the bit is off. Once the bit's gate rises, the PMOS into the
upper resistor turns off and the line falls to 0 V, so a bit that is on draws no current (about
12 uA for each bit that is off at 1.2 V).

| Extracted bank, detector on | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| smallest step, fF | 30.3 | 33.9 | 26.8 | 33.9 |
| largest step, fF | 34.6 | 38.6 | 30.8 | 38.5 |
| smallest x | 0.235 | 0.262 | 0.206 | 0.259 |
| DNL, largest and smallest step | +0.09, -0.04 | +0.09, -0.04 | +0.10, -0.05 | +0.09, -0.04 |
| resonance, code | 6.1 | 5.4 | 7.0 | 5.4 |
| series resistance a slice, ohm | 5.5 to 5.9 | 9.5 to 10.0 | 3.1 to 3.5 | 9.5 to 10.0 |

The largest step is still the 7 to 8 step, where bit 3's eight slices replace the other seven.
The series resistance leaves out the switch channel and takes the kit's typical, high-end and
low-end sheet and via resistances at tt, at the slow corners and at fast_hot. As a check, the
same layout extracted by signoff with `parasitics = "rc"` gives 0.18, 3.57 and 1.59 ohm for the
tank plate, the bottom plate to the drain and the sources to vss of slice d3_0, against 0.31,
3.58 and 1.64 ohm from the estimate. Simulated from that extraction, `bank_step` at tt gives a
tank of 488.9 ohm against 496.8 ohm and the smallest x 0.231 against 0.235, so the wiring costs
about 1.6% of the tank's resistance. The configurations still extract the bank with capacitance
only.

The larger MIM costs about 1% of amplitude: an on slice's switch loss grows with the square of
its MIM. The best code moved from 7 to 6 at tt.

| Extracted core | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| `core_sweep` best amplitude, mV (code) | 397.8 (6) | 319.5 (5) | 392.2 (7) | 286.0 (5) |
| `sweep` best amplitude, mV (code) | 388.1 (6) | 312.5 (5) | 391.0 (7) | 269.1 (5) |
| `sweep` lowest off drain, V | 0.228 | 0.199 | 0.283 | 0.201 |

Before the change `core_sweep` gave 403.0, 323.3 and 394.1 mV at tt, slow_cold and fast_hot, and
`sweep` 392.5 and 316.0 mV at tt and slow_cold.

## In the whole circuit

The redrawn bank was merged with the present detector and run in the whole circuit, each bench
at one corner with `signoff sim signoff/latos.toml BENCH --corner CORNER`. The `sweep`,
`model_fit` and `cal_yield` runs went through a local file that includes `signoff/latos.toml`
and sets `patience = 3`, because on a loaded machine a sweep took 27 minutes against its
30-minute limit.

| Whole circuit, redrawn bank | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| `calibrate` amplitude after calibration, mV (code) | not run | not run | 378.96 (6) | 265.15 (5) |
| `calibrate` best fixed code, mV (code) | not run | not run | 388.77 (7) | 265.03 (5) |
| `calibrate` loss, % | not run | not run | 2.52 | 0 |
| `calibrate` time to freeze, us | not run | not run | 0.42 | 0.52 |
| `sweep` envelope's best code against the amplitude's, codes | 0 | 0 | 0 | 0 |

The `sweep` rows of the table above come from these runs at all four corners. At tt and
slow_cold they agree with the bank branch's runs before the merge (388.0 and 312.5 mV, off
drains 0.230 and 0.199 V). So the envelope's best code is
the amplitude's at every corner, where the previous bank put it one code low at fast_hot.
`calibrate` at tt and slow_cold has not been run with the redrawn bank.

At fast_hot the sweep puts the envelope's best code on the amplitude's (7), yet the calibration
stopped one code low, on 6: the climb went 8, 9, 7, 6, 5 and settled back on 6. In the sweep the
envelope at 7 is only 1.7 mV above 6 (673.4 against 671.7 mV), which is within the decision's
offset and noise, so the loss of 2.52% sits near the 3% limit there.

The model's tank now carries the wiring resistance of each slice (`bank_wiring` in
`benches/model_blocks.py`). A slice of admittance Y behind R becomes Y / (1 + R Y), with Y taken
from the bank alone at all bits on and all off, 37.2 fF and 9.1 fF a slice at fast_hot. At the
best code this adds 8.4 uS, 0.41% of the tank's conductance, at fast_hot (`signoff sim
signoff/latos.toml model_fit --corner fast_hot`). The model's best amplitude is 380.8 mV against
378.5 mV on the extracted core (0.61%), and its envelope's best code is the core's (7).
With the same tank, `cal_yield` at fast_hot puts 100.00% of 10 000 model
calibrations within 3% of the best code, and 99.59% (99.44 to 99.71% at 95%) with the coil and
the PA input drawn within their tolerances. At slow_hot the figures are 100.00% and 99.93%.
`cal_yield` at tt and slow_cold has not been run with the redrawn bank.

The per-slice estimate leaves out the current that the slices share in the vss strap and the
tank plate. Worked by hand from the same figures at tt (six slices on at 5.7 ohm), it
gives about 0.6% of the tank's conductance at resonance, where the rc extraction above gives
1.6%, so the model's wiring loss is likely low by a factor near 2.5.

## What remains

A 0.15 um by 2 um channel at 2.48 GHz is a distributed line (omega R C near 7), so in silicon
the bias device loads the drain with about sqrt(omega C / 2 R), near 15 uS, where the lumped
model shows about 8 uS (10 and 5 uS seen from the tank). That is still well under the 36 uS
that a 0.5 um rppd of any length would load it with in silicon, but signoff cannot show either.
