# LATOS

LATOS is the 2.48 GHz carrier source of a body-area-network transmitter in IHP SG13G2. An
inverter-based Pierce oscillator runs on an off-chip FBAR and drives a tuned common-source buffer
whose 5 nH tank feeds the power-amplifier input. At every power-up a small calibrator steps the
buffer's 4-bit capacitor bank toward peak swing. It compares each new envelope with the previous
one twice, straight and with the comparator inputs swapped, so the comparator's offset cancels.
The tank therefore lands on the carrier whatever the corner or the wiring adds.

```
   resonator (off chip)        trim<3:0>
 xi --0.3nH--[ BVD ]--0.3nH-- xo   |
  |                           |    |                     vdd_buf
  +----------[ pierce_osc ]---+----+                        |  5 nH, Q 10
                 | osc                                      |
                 +--||--[ tuned_buffer ]--------------------+-- tank --> PA input (0.4 pF || 2 kohm)
                                 |  code<3:0>      [ cap_bank ]   |
                                 |                               ||
                                 |                      [ env_detector ]
                                 |                               | env
                                 |                 [ track_hold a ]  [ track_hold b ]
                                 |                                \  /
                                 |                            swap crossbar
                                 |                          [ strongarm ] --> dec
                                 +----------- [ latos_cal (SystemVerilog) ] <-- clk 50 MHz, en, rst_n
```

## Results

All figures are from the schematic with estimated wire loads (no block is drawn yet), taken from
one `signoff run signoff/latos.toml` of commit 3632bc4 in a clean clone (`.ci/run`, 2026-12-20).
The typical corner (tt) is 1.2 V and 27 C. The corner slow_cold is ss at 1.08 V and 0 C with
worst-case resistors and capacitors, and fast_hot is ff at 1.32 V and 70 C with best-case ones.

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| `osc_startup` | swing 1 us after enable, off its final value | at most 10 % | 0.0009 % | 0.0055 % | 0.0008 % |
| `osc_mode` | carrier frequency | 2.4403 to 2.4940 GHz | 2.4718 GHz | 2.4713 GHz | 2.4724 GHz |
| `main_tt`, `main` | PA-input amplitude after calibration, whole circuit | at least 250 mV | 420.9 mV | 345.7 mV | 426.8 mV |
| `cal_time` | code frozen after calibration start | at most 1.2 us | 0.22 us | 0.22 us | 0.42 us |
| `cal_loss` | calibrated amplitude below the best fixed code | at most 3 % | 0 % | 0 % | 0 % |
| `power` | oscillator and buffer power after calibration | at most 2.5 mW | 1.36 mW | | |
| `best_amplitude` | best fixed-code amplitude (schematic, extracted pending) | at least 250 mV | 432.7 mV | 359.4 mV | 433.7 mV |
| `bank_range` | best code (schematic, extracted pending) | 1 to 14 | 9 | 8 | 11 |
| `freq_pull` (stretch) | carrier shift across the 16 codes | at most 20 ppm | 5.8 ppm | 2.5 ppm | 14.7 ppm |
| `decision` | resolved amplitude step, worst of 30 mismatch samples | at most 7.5 mV | 5.62 mV | | |
| `decision_corners` | the same, nominal devices | at most 7.5 mV | 1.40 mV | 1.41 mV | 1.40 mV |
| `swapped_gain` | difference seen through the swapped crossbar | at least 0.9 | 0.914 | 0.924 | 0.904 |
| `logic_bench`, `logic_cases`, `logic_reset` | self-checking logic testbench in Icarus | 0 failures, 1000 runs, 0 unknown | 0, 1000, 0 | | |

The rows `decision_corners` and `swapped_gain` are the project's own. They run `decide` at every
corner, since the locked `decision` row draws its mismatch samples at tt alone.

The calibrated code is the best fixed code at every corner:

![Fixed-code sweep and calibrated code at the three corners](doc/plots/calibration.png)

The plot is made by `doc/plots/make_plots.py` from the post-processing logs of the same run.
The model rows (`phase_noise`, `cal_yield`, `model_agreement`) and the logic flow rows are not
built yet and stand in `signoff/pending`. One `calibrate` corner takes about 20 to 25 minutes on one
core of this machine (10 ps steps over 2.56 us with about 170 PSP transistors), so the bench has a
60-minute time-out. The whole `signoff run` of that commit took 30 minutes on 8 cores (1598 s for
the rows, with the three `calibrate` corners setting the pace, and 213 s for the planted fault), so
CI runs about a minute over its 30-minute aim.


## Running it

The whole-circuit calibration at the typical corner (start-up, 64-clock wait, hill-climb, then
every fixed code in manual mode) prints its figures:

    make calibrate

The tests (pytest on the measurement package, then `signoff run` on every configuration in
`signoff/`, then the pending list):

    make test

Both need the machine's tools: ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`),
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages of
`requirements.txt`, and `signoff`, the project's sign-off command. `.ci/run` installs the Python
packages and the Debian packages it uses, checks that the rest is present, builds everything from
source and runs `make test`. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
Until then every unmet row and every part not yet built stands in `signoff/pending` with its
reason, and CI prints that list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written ngspice subcircuits, and the top level `latos.spice` |
| `models/` | off-chip parts: resonator, bondwires, pads, tank coil, PA input |
| `rtl/` | `latos_cal.sv`, the calibration state machine, and its self-checking testbench |
| `benches/` | ngspice testbenches and the scripts that read their raw files |
| `sizing/` | gm/ID tables from the kit's models, and a sizing script for each block |
| `latos/` | the measurement package (raw files, amplitude, tone search) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | plan review, and `doc/notes/` with each design failure, its cause and fix |
