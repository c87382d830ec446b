# Pierce oscillator

The oscillator is an inverter-based Pierce on the off-chip FBAR, after section 3.1.2 of the reference thesis (Paidimarri, *Architecture for Ultra-low Power Multi-channel Transmitters for Body Area Networks using RF Resonators*). A CMOS inverter sits between the core nodes `gate` (xi side) and `osc` (xo side), biased by a 56 kohm rppd feedback resistor. Its PMOS source is fed by a PMOS mirror of `nbias` at 23 x 20 uA and bypassed by 7.3 pF of cap_cmim, so both devices add their gm while the supply current stays fixed. A short rppd (60 by 0.7 um) sits between each pad and its core node. The trim bank hangs on `gate`, as in section 3.1.4, because `osc` already carries the buffer.

| Port | Description |
|---|---|
| `xi`, `xo` | pads, resonator side of the pad resistors |
| `osc` | core node on the xo side, drives the buffer's coupling capacitor |
| `en` | enable, active high, from a kit cell |
| `nbias` | bias line, 10 uA per 2 um finger at L = 1 um |
| `trim3` to `trim0` | static trim code, about 20 fF a step on `gate` |
| `vdd`, `vss` | oscillator supply and ground |

## Sizing

`sizing/pierce_osc.py` prints every size from the gm/ID tables. The devices run at a gm/ID of 15 at tt (NMOS L = 0.25 um, PMOS L = 0.18 um), which is weaker inversion than an RF inverter would normally use. The reason is headroom: at slow_cold the NMOS gate-source and PMOS source-gate voltages add up to 1.01 V against a 1.08 V supply, so the starving source is left in triode there and delivers 0.40 mA instead of 0.46 mA. The source is drawn wide (1196 um at L = 0.5 um) so that it keeps most of its current at under 0.1 V. The longer NMOS also gains about 40 mV of gate-source voltage over L = 0.18 um.

C1 and C2 are not equal. With C1 near 1.05 pF and C2 near 0.71 pF (pads, devices, wiring and the trim bank at code 8), the swing at `osc` came out at 361 mV at tt against 285 mV for an equal split at the same current (two design runs with an earlier stand-in for the buffer), because the gate swing, and with it the downward shift of the gate's DC level, is smaller. Their series value is that of two 0.9 pF capacitors, so the carrier stays at 2.478 GHz.

Each trim bit is a cap_cmim (25, 50, 100 and 200 fF drawn) in series with an NMOS switch to `vss`. The switches' off capacitance takes about a fifth of each step, so the gate sees 20.6 fF a step. An off switch's drain is held at `vdd` by a 0.3/4 um PMOS, which is weak enough to add no loss at the carrier.

## Start-up

While `en` is low, both core nodes are pulled to `vdd` and the NMOS foot is open. A local two-stage driver closes the 80 um foot within about 50 ps of the kit cell's edge, and `osc` falls by about 0.95 V in 0.2 ns. The gate follows `osc` down through Cp and Cgd (by about 0.6 V), so the step across the resonator is about 0.35 V and the kick seeds 0.2 to 0.28 mA of motional current, not the 0.5 mA of a full vdd step. Holding `gate` up during the fall would double the kick but leave it near `vdd` afterwards, to settle through the feedback resistor for about 100 ns, which costs more than it gains. After the kick the gate sits 60 to 80 mV above the inverter's trip point and `osc` near 0.1 V, and the 56 kohm feedback resistor brings `osc` back to its DC level over about 150 ns (at tt, `osc` averages 0.15 V 50 ns after enable and 0.33 V after 150 ns).

| Corner | gm (mS) | gm,crit (mS) | Growth tau (ns) | Bondwire mode damped up to (mS) |
|---|---|---|---|---|
| tt | 14.1 | 5.6 | 59 | 36.6 |
| slow_cold | 13.0 | 5.8 | 68 | 41.2 |
| fast_hot | 14.0 | 5.4 | 60 | 32.1 |
| ff, 70 C, 1.08 V | 13.1 | 5.3 | 64 | 32.1 |
| ss, 0 C, 1.08 V, res and cap bcs | 12.9 | 5.1 | 62 | 31.2 |
| ff, 70 C, 1.32 V, res and cap wcs | 14.0 | 6.2 | 64 | 42.4 |

All at trim 0, where the start-up gm is largest, with the tuned buffer extracted from its layout as load. They come from the `osc_poles` bench (`benches/osc_loop.py`, rows `bondwire_damping` at every corner, recorded by `make osc-loop` in `runs/osc-loop.txt` and by `make crossings` in `runs/crossings-osc_poles.txt`), which runs ngspice on signoff's kit header and cell netlists for the operating point and the admittances of the chip (oscillator, pads and tuned buffer) at `xi`, `xo`, `gate` and `osc` from 1 to 31 GHz. It closes them with the bondwires and the BVD model from `models/offchip.spice` and finds the poles by Newton's method, with the chip's admittances continued off the jw axis by a polynomial fitted around each pole. The bondwire mode sits at 10.2 to 10.6 GHz and decays at 2.7 to 4.4 per ns. It prints the gm up to which the worst other pole stays damped, found by bisection on an added transconductance. The first cut's 0.6 um pad resistors reached only 28.8 mS at fast_hot, under the 30 mS budget, so they were drawn 0.7 um long.

## Results

The `startup` bench, with the tuned buffer (extracted from its layout), its tank coil and the PA input as load. The amplitude is half the peak-to-peak swing at the core node `osc`, and the carrier is the straight-line fit to its mean crossings over the last 300 ns. The corners come from the clean-clone CI run of commit 9299630, with the 0.7 um pad resistors.

| Corner | settle_error_pct | freq_ghz | motional_ma | amplitude_mv | osc_power_mw |
|---|---|---|---|---|---|
| tt | 0.0006 | 2.4718 | 0.26 | 348 | 0.649 |
| slow_cold | 0.0055 | 2.4713 | 0.20 | 316 | 0.520 |
| fast_hot | 0.0012 | 2.4724 | 0.28 | 344 | 0.777 |

The same bench was run once outside CI at the crossings (`make crossings`, recorded in `runs/crossings-startup.txt`). Every one settles and lands in the resonator's mode.

| Crossing | settle_error_pct | freq_ghz | motional_ma | amplitude_mv | osc_power_mw |
|---|---|---|---|---|---|
| ff, 70 C, 1.08 V | 0.0008 | 2.4723 | 0.20 | 327 | 0.588 |
| ss, 0 C, 1.08 V, res and cap bcs | 0.0005 | 2.4727 | 0.20 | 368 | 0.519 |
| ff, 70 C, 1.32 V, res and cap wcs | 0.0045 | 2.4709 | 0.29 | 309 | 0.779 |

With the first cut's 0.6 um pad resistors, a copy of the deck that saved the waveform (1.3 us long) showed the envelope at `osc` reaching 90% of its final value 352 ns after enable at tt, 428 ns at slow_cold and 480 ns at ss, 70 C and 1.08 V. Fitted between 5% and 30% of the final swing, the growth time constant was 73, 84 and 94 ns there, about 10 ns slower than the small-signal poles because `osc` is still recovering its DC level. The swing at slow_cold is 316 mV, under the 0.35 V that the buffer was budgeted with, and 309 to 368 mV at the crossings.

## Simulation notes

The transient carrier reads about 0.24% (6 MHz) below the small-signal pole. The ring-down shows why: trapezoidal integration at 10 ps steps, 16 points a cycle, lowers the resonator's frequency by 0.20% while it keeps its Q (`benches/ringdown_q.py` measures 1033 against 1029 from the model's own values, where 2 pi fs Lx / Rx at fs = 2.4403 GHz is 1029). The carrier in silicon would sit near 2.478 GHz.

ngspice in batch mode runs a transient twice when the deck holds `.meas` lines as well as a control block, and the second pass prints `failed` for every measure built on another. The start-up bench therefore measures inside its control block.

The kit's PSP model is quasi-static. At a gm/ID of 15 the PMOS has an fT of about 8 GHz, so its real transconductance lags at 2.48 GHz by more than the model shows.
