# LATOS datasheet

LATOS is a 2.48 GHz carrier source for the transmitter of a body-area-network sensor patch, in
IHP SG13G2. An inverter-based Pierce oscillator runs on an off-chip FBAR and drives a tuned
common-source buffer, whose 5 nH tank feeds the power-amplifier input. At every power-up a small
calibrator steps the buffer's 4-bit capacitor bank toward peak swing, so the tank lands on the
carrier whatever the process, supply, temperature and wiring add. The carrier is set by the
resonator at 2.472 GHz, inside the 2.4 to 2.4835 GHz band at every corner.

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

## Operation

When `en` rises the oscillator starts from an enable kick and settles within about 0.6 us. The
calibrator waits 64 clocks (1.28 us) with the bank at code 8. While it is idle both
track-and-holds are cleared to vss, so a calibration never starts from a hold that powered up
above the envelope, and both track over the last 12 clocks of the wait. The calibrator then holds
the envelope of code 8 on track-and-hold A and tries code 9 on B. Each step is compared twice on the StrongARM, straight
and through the swapped crossbar, and only two agreeing "higher" decisions count as a rise, so the
comparator's own offset cancels into a dead band. The climb goes on upward while the tank rises.
If the very first step does not rise it tries code 7 against the sample of code 8 and goes down.
It stops on the last code that rose, asserts `done` and powers the detector, holds and comparator
down. A calibration takes 0.42 to 0.52 us after the wait (`cal_time` below).

With `man` high the bank takes `code_in` at once and the calibrator is cleared. Its release, like
`en` rising, starts a fresh calibration.

`en` must stay low until every supply is within 1.08 to 1.32 V. The 64-clock wait counts from
`en`, and the oscillator starts from the kick of its edge. With `en` tied high through a slow
supply ramp the oscillator gets no kick and is still growing when the climb starts, so the
calibration fails and can freeze on a wrong code.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `xi`, `xo` | analog | resonator pads |
| `tank` | analog | buffer output, to the off-chip 5 nH coil and the PA input |
| `ibias` | input | 10 uA bias current into the chip |
| `trim3` to `trim0` | input | static oscillator trim, about 20 fF a step, specified at code 8 |
| `clk` | input | 50 MHz calibration clock |
| `rst_n` | input | asynchronous reset, active low |
| `en` | input | enable of the oscillator, buffer and calibration, low until every supply is up |
| `man` | input | manual bank code from `code_in` |
| `code_in3` to `code_in0` | input | manual bank code |
| `code3` to `code0` | output | bank code in use |
| `done` | output | calibration finished, code frozen |
| `vdd_osc`, `vdd_buf`, `vdd_cal`, `vdd_dig` | supply | oscillator, buffer and tank, calibrator, logic |
| `vss` | supply | ground |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply, every domain | 1.08 to 1.32 V (1.2 V typical) |
| Temperature | 0 to 70 C |
| Resonator | FBAR, Butterworth-Van Dyke Rx 1.15 ohm, Lx 77.2 nH, Cx 55.1 fF, Cp 1.23 pF, behind 0.3 nH bondwires |
| Tank coil | 5 nH, Q of 10, off chip, to `vdd_buf` |
| Load | PA input, 0.4 pF in parallel with 2 kohm, returned to `vdd_buf` |
| Clock | 50 MHz |
| Bias | 10 uA into `ibias` |
| Oscillator trim | code 8 |

Every figure of this datasheet that holds the oscillator is taken at that code, except
`bondwire_damping`, which is checked at trim 0 where the start-up gm is largest. A lower trim code
takes capacitance off C1 and with it swing at `osc`. At trim 0 the best fixed code at slow_hot
falls below the 250 mV of `best_amplitude`, so that row fails there.

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, worst-case resistors and
capacitors), fast_hot (ff, 1.32 V, 70 C, best-case resistors and capacitors) and slow_hot (ss,
1.08 V, 70 C, worst-case resistors and capacitors). slow_hot is the weakest corner for amplitude
and the one where the holds once powered up above the envelope.

## Electrical characteristics

Every row of the specification and every row of the project is given below at each corner. The
source column says what the bench simulates. The buffer, its bank and the envelope detector are
drawn, and every bench that holds them simulates their extraction. The oscillator, the
track-and-holds, the comparator and the bias are schematics with junction areas and estimated
wire loads. Model figures are estimates from the block simulations that the same bench runs at
the same corner. The generated tables below are those of the clean-clone CI run of commit
b289780, in which both configurations ended with SIGNOFF PASS.

<!-- tables: generated by doc/datasheet_tables.py, do not edit by hand -->

Whole circuit and model, `signoff/latos.toml`, clean-clone CI run of commit b289780 (2026-12-21):

| Row | Limit | tt | slow_cold | fast_hot | slow_hot | Unit | Source |
|---|---|---|---|---|---|---|---|
| `osc_startup` | at most 10 | 0.0004 | 0.005 | 0.0008 | 0.0088 | % | schematic oscillator, extracted buffer |
| `osc_mode` | at least 2.4403, at most 2.494 | 2.47172 | 2.47121 | 2.47228 | 2.47115 | GHz | schematic oscillator, extracted buffer |
| `main_tt` | at least 250 | 384.15 |  |  |  | mV | whole circuit, extracted core |
| `main` | at least 250 | 384.15 | 307.39 | 378.96 | 265.15 | mV | whole circuit, extracted core |
| `cal_time` | at most 1.2 | 0.4199 | 0.5199 | 0.42 | 0.5199 | us | whole circuit, extracted core |
| `cal_loss` | at most 3 | 0 | 0 | 2.524 | 0 | % | whole circuit, extracted core |
| `power` | at most 2.5 | 1.3226 |  |  |  | mW | whole circuit, extracted core |
| `best_amplitude` | at least 250 | 388.06 | 312.51 | 391.02 | 269.1 | mV | whole circuit, extracted core |
| `bank_range` | at least 1, at most 14 | 6 | 5 | 7 | 5 |  | whole circuit, extracted core |
| `freq_pull` (stretch) | at most 20 | 5.625 | 4.167 | 6.249 | 4.289 | ppm | whole circuit, extracted core |
| `decision` | at most 7.5 | 6.0278 (worst of 30 samples) |  |  |  | mV | extracted detector, schematic holds and comparator |
| `phase_noise` | at most -122 | -144.65 | -145.13 | -143.56 | -144.18 | dBc/Hz | model (Leeson estimate from .noise) |
| `cal_yield` | at least 99 | 100 | 100 | 100 | 100 | % | model, offset and noise measured at the corner |
| `model_agreement` | at most 10 | 0.18 | 0.53 | 0.61 | 0.5 | % | model against the extracted core |
| `logic_bench` | at most 0 | 0 |  |  |  |  | Icarus |
| `logic_cases` | at least 1000 | 2308 |  |  |  |  | Icarus |
| `logic_reset` | at most 0 | 0 |  |  |  |  | Icarus |
| `flow_violations` | at most 0 | 0 |  |  |  |  | OpenROAD flow |
| `flow_setup` | at least 0 | 3.43 |  |  |  | ns | OpenROAD flow, OpenSTA |
| `flow_hold` | at least 0 | 0.1317 |  |  |  | ns | OpenROAD flow, OpenSTA |
| `off_drain` | at least 0 | 0.228 | 0.1993 | 0.2828 | 0.2009 | V | whole circuit, extracted core |
| `detector_target` | at most 0 | 0 | 0 | 0 | 0 | codes | whole circuit, extracted core |
| `bank_step` | at least 0.18 | 0.2349 | 0.2618 | 0.206 | 0.2585 |  | drawn core alone, extracted, tank admittance per code |
| `bondwire_damping` | at least 30 | 36.8 | 41.5 | 32.3 | 41 | mS | schematic oscillator, extracted buffer, small signal |
| `ringdown_q` | at least -5, at most 5 | 0.39 |  |  |  | % | resonator model |
| `decision_corners` | at most 7.5 | 1.5318 | 1.5334 | 1.5333 | 1.5351 | mV | extracted detector, schematic holds and comparator |
| `swapped_gain` | at least 0.9 | 0.916 | 0.9259 | 0.9062 | 0.9242 |  | extracted detector, schematic holds and comparator |
| `first_sample` | at most 0.5 | 0.0197 | 0.0263 | 0.0096 | 0.031 | mV | extracted detector, schematic holds and comparator |
| `model_env_code` | at least 0, at most 0 | 0 | 0 | 0 | 0 | codes | model against the extracted core |
| `cal_yield_tolerance` | at least 99 | 99.99 | 99.76 | 99.59 | 99.93 | % | model, offset and noise measured at the corner, off-chip parts drawn |

Drawn core alone, `signoff/core.toml`, clean-clone CI run of commit b289780 (2026-12-21):

| Row | Limit | tt | slow_cold | fast_hot | slow_hot | Unit | Source |
|---|---|---|---|---|---|---|---|
| `core_best_amplitude` | at least 250 | 397.78 | 319.51 | 392.19 | 286.03 | mV | drawn core alone, extracted |
| `bank_step` | at least 0.18 | 0.2349 | 0.2618 | 0.206 | 0.2585 |  | drawn core alone, extracted, tank admittance per code |

<!-- end of generated tables -->

## Calibration

The plots of this section and of the oscillator and phase noise below are made by
`doc/plots/make_plots.py` from the raw files and logs of the clean-clone CI run of commit b289780.
The plot below shows every fixed code of the `sweep` bench (detector off, as after calibration),
the fixed codes that `calibrate` steps through in manual mode after `done` (dashed), and the code
that `calibrate` froze (star), at each corner. `cal_loss` compares the frozen code with the
dashed curve of the same run. At the best code the dashed curve lies 0.6 to 1.7% below the sweep's. Both benches
carry the top level's wire loads (`doc/notes/osc-wire-load.md`), which account for most of the
1.6 to 3.8% they differed by before, and the rest has not been traced. At tt and both ss corners
the calibrated code is the best fixed code. At fast_hot the climb stops one code low, on 6,
although the sweep puts the envelope's best code on the amplitude's (7): there the envelope at
code 7 is only 1.7 mV above code 6, which is inside the decision's offset and noise. The loss is
2.52%, inside the 3% limit.

![Fixed codes and the calibrated code at the four corners](plots/calibration.png)

The trace shows a calibration at tt in the whole circuit: the oscillator and tank come up, the
climb tries code 9, turns down through 7 and 6 to 5, and freezes on 6. The detector's power-down at `done`
dips the oscillator's swing by about 0.4%, which it recovers with its loaded Q, so the bench reads
the calibrated amplitude 120 to 165 ns after `done`. It then raises `man` and steps every code to
find the best fixed code, and the run stops once the last code is read.

![Calibration at tt: tank swing, envelope and code](plots/calibration_trace.png)

### Decision offset and noise

The decision compares two held envelopes, straight and through the swapped crossbar, so the
StrongARM's own offset becomes a dead band around zero instead of an error. What the swap does
not cancel is the residual (the centre of that band, set by the holds) and a small bias toward the
present sample. The `offset` bench finds all four thresholds of each mismatch sample by successive
approximation to 0.06 mV, at the holds' input:

| Corner | Samples | Offset untrimmed, mean and rms | Residual after swapping, mean and rms | Dead band, mean and largest | Bias toward the present sample |
|---|---|---|---|---|---|
| tt | 30 | -0.22 mV, 1.38 mV | 0.003 mV, 0.124 mV | 1.07 mV, 3.21 mV | 0.006 mV |
| slow_cold | 29 of 30 | -0.10 mV, 1.32 mV | 0.011 mV, 0.168 mV | 1.04 mV, 2.84 mV | 0.007 mV |
| fast_hot | 30 | -0.40 mV, 1.62 mV | -0.004 mV, 0.130 mV | 1.27 mV, 4.04 mV | 0.009 mV |

These are the recorded runs of `make offset-corners` (`runs/offset-tt.txt` and the others, commit
d3d8bc1, transistors with the detector extracted). Sample 28 at slow_cold stopped with "timestep
too small" and is left out (`doc/notes/offset-timestep.md`). The swap takes the 1.3 to 1.6 mV
offset down to a residual of 0.12 to 0.17 mV rms, and the dead band only makes the climb stop on
a step smaller than itself, which near the peak costs well under the 3% limit.

The noise of one decision is an estimate from `.noise`, since the kit's devices are silent in a
transient. Per compare it is about 0.4 mV from the comparator (the kT/C frozen on its gates as the
crossbar opens and the input pair over its integration time) and 0.16 to 0.25 mV on each held
sample (the detector and the hold's own kT/C), as `cal_yield` measured them at each corner in the
clean-clone CI run of commit b289780 and drew from them.

### Model

`latos/model.py` builds the tank at each corner from block simulations that the bench runs at
that corner: the admittance at the tank node for every code, the buffer's harmonic currents into
a tank held at its DC level at three drives around the oscillator's swing, and that swing itself
from a seeded steady-state run of the oscillator. The small-signal admittance gives each code's
waveform, and the bank, detector, coil and PA input are then measured again under that waveform,
the codes stepped in one run, because at zero swing they are linearised at the wrong point (the
amplitude error tilted from -0.5% to +2.3% across the codes without it). The tank voltage per code
is the buffer's current times the tank's impedance at each harmonic, so the model gives both the
swing and the positive peak that the detector follows. The detector's gain comes from a short run
on the model's own best-code waveform. The climb is the logic's, step for step.

`cal_yield` draws 10 000 calibrations. Its decision errors come from four mismatch samples of
the decision circuit at the corner, each spread taken at its one-sided 90% upper bound
(chi-square for a sigma, Student t for a mean), the noise from `.noise` of the decision chain, and
the compare noise divided by the lowest swapped gain that its samples showed. The figure is
printed with its 95% Clopper-Pearson interval. `cal_yield_tolerance` runs the same calibrations
with the off-chip coil's inductance drawn within 5% and the PA input's capacitance within 10% for
each calibration, and judges each against the best code of its own tank. With four samples the
bounds are wide (the offset sigma drawn is more than twice the samples' own). The model's tank
puts each bank slice behind the wiring resistance estimated from its layout
(`layout/series_resistance.py`, 3.1 to 10 ohm a slice), since the configurations extract the bank
with capacitance only.

`model_fit` compares the model with the drawn core stepped through all 16 codes with the detector
on, amplitude and envelope code by code, and with a short run of the core at the model's best code
(`model_agreement`). The row `model_env_code` holds the model's envelope best code equal to the
core's at every corner.

### Calibration logic

`latos_cal` is about 260 cells of the kit's standard-cell library. The kit's stock OpenROAD flow
(`make flow`) places and routes it at 50 MHz with CORNERS = slow fast and a 5% derate, and OpenSTA
then times the routed design at each corner alone:

| Figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| Worst setup slack | 3.44 ns | 4.24 ns |
| Worst hold slack | 0.377 ns | 0.131 ns |
| Total negative slack | 0 | 0 |

Routing ends with 0 violations and no antenna violation. The design holds 264 cells in 3621.5 um2
of cell area on a 16106 um2 core. The figures are from the `flow` bench in the clean-clone CI run of commit dc2cc3b,
and the flow took 2.0 minutes there. In the run of commit b289780 the same flow gave 0 violations,
3.43 ns of setup slack and 0.132 ns of hold slack, the worst of both corners.

The self-checking testbench runs 1000 calibrations on the model's tank at the four corners, with
its peak moved to random codes and its detuning drawn from 0.18 to 0.26 a code, and more around
changes of `man`, `en` and `rst_n` at every clock of a calibration, 2308 in all with no failure
and no unknown output in the clean-clone CI run of commit b289780. It judges the logic on the
envelope that it climbs and counts apart the calibrations whose amplitude loses more than 3%, 97
of the 2308 there against 34 of 2583 with the first bank's three-corner tank. Which tanks and
peak positions these calibrations had has not been examined. The testbench's tank is written by
`rtl/gen_tank_model.py` from the model files of `cal_yield` at the four corners at commit
5fa0574, whose model is that of b289780.

## Oscillator

The oscillator starts from the enable kick and settles within about 0.6 us at every corner. The
spike at 50 ns is the enable edge coupling into `osc`.

![Start-up of the swing at osc](plots/startup.png)

## Phase noise

The phase noise is an estimate by Leeson's expression with a flicker corner fc,
L(df) = 10 log10[(2 F k T / Ps)(1 + (f0 / (2 QL df))^2)(1 + fc / df)]. The `phase_noise` bench
takes the carrier power from a seeded steady-state run of the oscillator, the noise factor from
`.noise` of the sustaining amplifier referred to a source in series with the motional branch, and
the loaded Q from the phase slope of the open loop. F and Ps are both referred to the loaded loss,
w0 Lx / QL, so that the 1/df^2 part equals the series-noise result whatever QL is. The kit's rppd
resistors make their full 4kTR in `.noise`, which the bench checks.

The corner comes from a second `.noise` of the same network, swept from 1 kHz to 1 GHz. Each
device's flicker over its own channel noise is weighted by that channel noise's share of the
series noise at the carrier, and fc is where the sum makes the density twice its white floor. The
series-referred spectrum itself cannot be used for this, because below a few MHz it is the
thermal noise of the feedback resistor that biases the inverter, 38 to 39 dB above the carrier's
density, and not flicker of the sustaining devices (see the note on the flicker corner of the
phase-noise estimate). Offsets below fc are flagged, since Leeson's factor there is an
empirical fit of the 1/df^3 region that leans pessimistic. The bench also prints the estimate
without the factor (`pn_1mhz_white_dbc` and its neighbours).

| Figure | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| Flicker corner fc | 3.67 MHz | 3.26 MHz | 3.61 MHz | 3.16 MHz |
| L(100 kHz), flagged | -116.3 dBc/Hz | -116.8 dBc/Hz | -115.3 dBc/Hz | -115.9 dBc/Hz |
| L(1 MHz), flagged | -144.7 dBc/Hz | -145.1 dBc/Hz | -143.6 dBc/Hz | -144.2 dBc/Hz |
| L(10 MHz) | -158.0 dBc/Hz | -158.4 dBc/Hz | -156.6 dBc/Hz | -157.4 dBc/Hz |
| L(1 MHz) without the flicker factor | -151.3 dBc/Hz | -151.4 dBc/Hz | -150.2 dBc/Hz | -150.4 dBc/Hz |
| Carrier | 2.4717 GHz | 2.4712 GHz | 2.4723 GHz | 2.4711 GHz |
| Loaded Q | 515 | 507 | 542 | 504 |
| Noise factor F (loaded loss) | 3.56 | 3.32 | 3.77 | 3.17 |
| Carrier power Ps (loaded loss) | 272 uW | 242 uW | 232 uW | 230 uW |
| Motional current, peak | 15.3 mA | 14.3 mA | 14.5 mA | 13.9 mA |
| Power in Rx | 134 uW | 118 uW | 120 uW | 111 uW |

All are estimates of the `phase_noise` bench in the clean-clone CI run of commit b289780. The
inverter's two devices make about three quarters of the noise in series with the resonator, Rx
about a seventh and the pad resistors most of the rest. The flicker corner is set by the
inverter's PMOS (6.1 to 6.5 MHz on its own) and NMOS (4.7 to 5.2 MHz), which carry about 60% of
the series noise at the carrier (`signoff sim` at commit 45e0de6). Both 100 kHz and 1 MHz lie
below the corner at every corner and are flagged. The worst corner, fast_hot, keeps 21.6 dB of
margin at 1 MHz.

![Leeson estimate of the phase noise at the four corners](plots/phase_noise.png)

## Layout

The buffer, its bank and the envelope detector are drawn by `layout/core.py` from the kit's
PCells and pass DRC and LVS in signoff's own decks.

| Cell | Area | Extracted wiring |
|---|---|---|
| `tuned_buffer` | 1052.7 um2 | 49.9 fF |
| `cap_bank` | 4123.6 um2 | 419.5 fF |
| `env_detector` | 2840.0 um2 | 82.6 fF |

The areas and wiring capacitance are signoff's figures of the drawn core in the clean-clone CI run of commit b289780. The bank's fifteen unit slices each have their own drain, bias device and via arrays, so its wiring capacitance is larger than the first bank's 254.9 fF on a 25% smaller cell.

![Drawn core: tuned_buffer, env_detector and cap_bank](plots/core_layout.png)

## Plan budgets not met

These budgets of the design plan are missed and stand in `signoff/pending`. None of them fails a
row of the specification.

| Budget | Plan | Reached |
|---|---|---|
| Comparator offset, untrimmed | 0.9 mV rms | 1.38, 1.32 and 1.62 mV rms at tt, slow_cold and fast_hot |
| Detector gain near the best code | 0.75 | 0.53 to 0.80 at the four corners, 0.75 to 0.81 at the crossings |
| Bank step, extracted | 26 to 30 fF | 30.3 to 34.6 fF at tt, 33.9 to 38.6 fF at the ss corners, 26.8 to 30.8 fF at fast_hot |
| Enable kick, motional current | 0.5 mA | 0.20 to 0.29 mA |
| Swing at osc | 350 mV | 311.5 mV at slow_cold with the top level's wire load, 309 to 368 mV at the crossings without it |

## Open items

These items stand in `signoff/pending` with their reasons. The configurations extract the bank
with capacitance only, so the wiring resistance in series with each slice is an estimate from the
drawn geometry that the model's tank carries and no simulated netlist holds, and the bias device's
distributed channel is modelled as lumped. CI takes longer than its 30-minute aim with the fourth
corner (97 minutes in the run of commit b289780). A detector that follows the swing was
reviewed, built and drawn twice (`doc/notes/swing-detector-slow-corners.md`) and is not in the
product, since the present detector with the redrawn bank meets `detector_target` at every corner.
At the three corner crossings the envelope's best code is the amplitude's as well
(`runs/crossings-sweep.txt`, commit a57b773).

