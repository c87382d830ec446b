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
track-and-holds, the comparator and the bias stay schematics. The typical corner (tt) is 1.2 V and
27 C, slow_cold is ss at 1.08 V and 0 C with worst-case passives, fast_hot is ff at 1.32 V and 70 C
with best-case passives, and slow_hot is ss at 1.08 V and 70 C with worst-case passives, the
weakest corner for amplitude. The figures below come from a `.ci/run` of commit b289780 in a clean
clone with an empty HOME (2026-12-21), which ended with both configurations at SIGNOFF PASS and took
97 minutes on 8 cores. The datasheet, `doc/datasheet.md`, gives every row at each corner
with its source, the pins, the operating conditions, the decision's offset and noise, the phase
noise, the flow and the plots.

| Row | Figure | Limit | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|---|
| `main` | PA-input amplitude after calibration, whole circuit (extracted core) | at least 250 mV | 384.15 mV | 307.39 mV | 378.96 mV | 265.15 mV |
| `cal_loss` | calibrated amplitude below the best fixed code | at most 3 % | 0 % | 0 % | 2.52 % | 0 % |
| `cal_time` | code frozen after calibration start | at most 1.2 us | 0.42 us | 0.52 us | 0.42 us | 0.52 us |
| `power` | oscillator and buffer power after calibration | at most 2.5 mW | 1.32 mW | | | |
| `best_amplitude` | best fixed code at the PA input (extracted core) | at least 250 mV | 388.06 mV | 312.51 mV | 391.02 mV | 269.10 mV |
| `detector_target` | envelope's best code off the amplitude's (project row) | 0 codes | 0 | 0 | 0 | 0 |
| `bank_step` | smallest bank step as x = 2 Q df/f, drawn bank (project row) | at least 0.18 | 0.235 | 0.262 | 0.206 | 0.259 |
| `decision` | step that both swapped decisions resolve, worst of 30 mismatch samples at tt | at most 7.5 mV | 6.03 mV | | | |
| `cal_yield` | model calibrations within 3% of the best code, 10 000 draws | at least 99 % | 100 % | 100 % | 100 % | 100 % |
| `cal_yield_tolerance` | the same with the coil within 5% and the PA input within 10% (project row) | at least 99 % | 99.99 % | 99.76 % | 99.59 % | 99.93 % |
| `phase_noise` | L(1 MHz), Leeson estimate with its flicker corner (model) | at most -122 dBc/Hz | -144.65 | -145.13 | -143.56 | -144.18 |

`calibrate` starts both track-and-holds at the supply, the power-up level that once froze the
climb, and the logic clears them while the calibrator is idle. The bank is drawn from one unit
slice with its own drain bias (`doc/notes/bank-step-slices.md`), which puts the envelope's best
code on the amplitude's at every corner. At fast_hot the climb still stops one code low, on 6,
because the envelope there is only 1.7 mV above code 6 at code 7, inside the decision's offset and
noise, so `cal_loss` reads 2.52% against its 3% limit. `signoff run signoff/core.toml` caught the
drawn core's planted layout fault, and the whole circuit's run caught its three planted faults.
What the circuit still misses stands in `signoff/pending`: plan budgets, two items that signoff's
capacitance-only extraction cannot show, and CI's time, which is longer than its 30-minute aim
(`doc/notes/ci-runtime-model-benches.md`). The corner crossings and the decision's offset over
30 mismatch samples at each corner are recorded in `runs/` (`make crossings`, `make
cal-crossing`, `make offset-corners`), the crossings' `sweep` at commit a57b773 and the others
from earlier circuits.

![Fixed-code sweep and calibrated code at the four corners](doc/plots/calibration.png)

The plot is made by `doc/plots/make_plots.py` from the same CI run, and the layout picture below
by `layout/plot.py` (`make layout-plot`).

![Drawn core: tuned_buffer, env_detector and cap_bank](doc/plots/core_layout.png)

## Running it

The whole-circuit calibration at the typical corner (start-up, 64-clock wait, hill-climb, then
every fixed code in manual mode) prints its figures:

    make calibrate

The tests (pytest on the measurement package, then `signoff run` on every configuration in
`signoff/`, then the pending list):

    make test

Both need the machine's tools: ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`),
Icarus Verilog, Magic, netgen and KLayout, OpenROAD, OpenSTA and Yosys with the stock
OpenROAD-flow-scripts under `$FLOW_HOME` (for `latos_cal`'s flow), the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3, the Python named by `$PYTHON_EXE` with KLayout's module (the layout script
draws the kit's PCells through it), and `signoff`, the project's sign-off command. The first
`make` installs the packages of `requirements.txt` into Python 3 and gdstk into `$PYTHON_EXE`, once.
`.ci/run` installs the Debian packages it uses, checks that the rest is present, builds everything
from source and runs `make test`. Only a last line of SIGNOFF PASS from `signoff run` is signed off.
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
