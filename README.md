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

The buffer, its bank and the envelope detector are drawn (`layout/core.py`), pass DRC and LVS, and
every bench of the whole circuit simulates them from their extraction. The oscillator, the
track-and-holds, the comparator and the bias stay schematics. All figures below come from one
`.ci/run` of commit 9299630 in a clean clone (2026-12-21, 1711 s on 8 cores). The later commit
52acf85 only restructures the layout script, which draws the same geometry. The typical corner (tt) is 1.2 V and 27 C. The
corner slow_cold is ss at 1.08 V and 0 C with worst-case resistors and capacitors, and fast_hot
is ff at 1.32 V and 70 C with best-case ones. "Extracted" marks a figure of a run with the drawn
core extracted.

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| `osc_startup` | swing 1 us after enable, off its final value | at most 10 % | 0.0006 % | 0.0055 % | 0.0012 % |
| `osc_mode` | carrier frequency | 2.4403 to 2.4940 GHz | 2.4718 GHz | 2.4713 GHz | 2.4724 GHz |
| `main_tt`, `main` | PA-input amplitude after calibration, whole circuit (extracted) | at least 250 mV | 388.7 mV | 311.2 mV | 381.8 mV |
| `cal_time` | code frozen after calibration start (extracted) | at most 1.2 us | 0.32 us | 0.42 us | 0.32 us |
| `cal_loss` | calibrated amplitude below the best fixed code (extracted) | at most 3 % | 0.03 % | 0.03 % | 2.18 % |
| `power` | oscillator and buffer power after calibration (extracted) | at most 2.5 mW | 1.40 mW | | |
| `best_amplitude` | best fixed-code amplitude, detector off (extracted) | at least 250 mV | 398.9 mV | 323.6 mV | 396.7 mV |
| `bank_range` | best code (extracted) | 1 to 14 | 7 | 6 | 8 |
| `core_best_amplitude` | the same, drawn core alone (`core.toml`, extracted) | at least 250 mV | 403.0 mV | 323.3 mV | 394.1 mV |
| `freq_pull` (stretch) | carrier shift across the 16 codes (extracted) | at most 20 ppm | 2.46 ppm | 2.13 ppm | 2.75 ppm |
| `decision` | resolved amplitude step on the buffer's tank waveform, worst of 30 mismatch samples | at most 7.5 mV | 6.03 mV | | |
| `decision_corners` | the same, nominal devices | at most 7.5 mV | 1.50 mV | 1.50 mV | 1.50 mV |
| `swapped_gain` | difference seen through the swapped crossbar | at least 0.9 | 0.916 | 0.925 | 0.906 |
| `off_drain` | lowest off bank drain over the 16 codes (extracted) | at least 0 V | 0.30 V | 0.29 V | 0.36 V |
| `detector_target` | envelope's best code off the amplitude's, detector on (extracted) | 0 codes | 0 | 0 | 1, pending |
| `bondwire_damping` | gm up to which the bondwire mode stays damped, trim 0 | at least 30 mS | 36.6 mS | 41.2 mS | 32.1 mS |
| `ringdown_q` | resonator model's Q under the RF integration, off its element values | within 5 % | 0.39 % | | |
| `logic_bench`, `logic_cases`, `logic_reset` | self-checking logic testbench in Icarus | 0 failures, 1000 runs, 0 unknown | 0, 2313, 0 | | |

The rows from `off_drain` on, `decision_corners` and `swapped_gain` are the project's own. The
drawn core's areas are 1052.7 um2 (`tuned_buffer`), 5496.9 um2 (`cap_bank`) and 2840.0 um2
(`env_detector`), with 49.9, 254.9 and 82.6 fF of extracted wiring. The decision's 30 samples
resolve 1.5 to 6.0 mV, and the comparator's offset alone is 1.49 mV rms (doc/notes), so the
decision holds the limit with little margin.

The calibrated code is the best fixed code at tt and slow_cold. At fast_hot the detector's
envelope peaks one code below the amplitude (`detector_target`), so the climb stops there, 2.18%
down. The detector follows the positive peak of a tank with about 5% second harmonic, and that
row stays pending until a detector that follows the swing is built.

![Fixed-code sweep and calibrated code at the three corners](doc/plots/calibration.png)

The plot is made by `doc/plots/make_plots.py` from the post-processing logs of the same run, and
the layout picture below by `layout/plot.py` (`make layout-plot`).

![Drawn core: tuned_buffer, env_detector and cap_bank](doc/plots/core_layout.png)

The model rows, the calibration logic's flow and the comparator's offset are in the datasheet,
`doc/datasheet.md`, which gives every row at each corner with its source and run, the pins, the
operating conditions and the plots. What the circuit still misses stands in `signoff/pending`.
The corner crossings and the decision's offset over 30 mismatch samples at each corner are
recorded in `runs/` (`make crossings`, `make cal-crossing`, `make offset-corners`).

## Running it

The whole-circuit calibration at the typical corner (start-up, 64-clock wait, hill-climb, then
every fixed code in manual mode) prints its figures:

    make calibrate

The tests (pytest on the measurement package, then `signoff run` on every configuration in
`signoff/`, then the pending list):

    make test

Both need the machine's tools: ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`),
Icarus Verilog, Magic, netgen and KLayout, OpenROAD, OpenSTA and Yosys with the stock
OpenROAD-flow-scripts under `$FLOW_HOME` (for `latos_cal`'s flow), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
the packages of `requirements.txt`, the Python named by `$PYTHON_EXE` with KLayout's module (the
layout script draws the kit's PCells through it, and CI adds gdstk to it), and `signoff`, the
project's sign-off command. `.ci/run` installs the Python
packages and the Debian packages it uses, checks that the rest is present, builds everything from
source and runs `make test`. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
Until then every unmet row and every part not yet built stands in `signoff/pending` with its
reason, and CI prints that list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written ngspice subcircuits, and the top level `latos.spice` |
| `models/` | off-chip parts: resonator, bondwires, pads, tank coil, PA input |
| `rtl/` | `latos_cal.sv`, the calibration state machine, its self-checking testbench, and the model's tank at each corner for it (`tank_model.svh`, written by `gen_tank_model.py`) |
| `benches/` | ngspice testbenches and the scripts that read their raw files |
| `layout/` | `core.py`, the gdstk script that draws the core (`make layout`), and `plot.py` for its picture |
| `sizing/` | gm/ID tables from the kit's models, and a sizing script for each block |
| `latos/` | the measurement package (raw files, amplitude, tone fit, harmonics, thresholds, decision resolution) and the model (`model.py`: tank, detector, decision, hill-climb, Leeson) |
| `flow/` | `latos_flow.py`, which runs `latos_cal` through the kit's stock OpenROAD flow (`make flow`), its configuration and constraints |
| `signoff/` | the whole circuit's configuration (`latos.toml`, kind models), the drawn core's (`core.toml`, kind analog), the locked limits and the pending list |
| `runs/` | recorded runs of the make targets too long for CI: crossings, ring-down, pole check, calibration cases |
| `doc/` | plan review, and `doc/notes/` with each design failure, its cause and fix |
