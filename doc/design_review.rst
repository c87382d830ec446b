LATOS plan review
=================

The plan of LATOS was reviewed before any circuit was drawn. The reviewers had no part in the plan
and worked concrete cases through it by hand and with a small linear model of the oscillator. A
second reading of the plan and the specification added cases 10 and 11. Cases 12 to 18 come
from a review of the first whole circuit, its netlists, benches and waveforms. Every case here
has a bench, a row or a recorded run that covers it, or stays on the pending list until its part
exists.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - The 0.6 nH of bondwire with Cp, C1 and C2 forms a Colpitts mode near 11 to 13 GHz whose
       critical gm is under 1 mS without loss. It grows within a nanosecond and takes the inverter
       before the resonator's mode can start.
     - serious
     - A short ``rppd`` (60 by 0.7 um) in series at each pad, with the bondwires modelled
       lossless. The mode decays up to 32 mS at fast_hot with trim 0, over twice the start-up gm
       there. The first cut's 0.6 um resistors reached only 28.8 mS.
     - Row ``osc_mode`` (``startup.freq_ghz`` between fs and fp at every corner), and the
       project's row ``bondwire_damping``: the pole check ``osc_poles`` of the small-signal
       network at trim 0, at least 30 mS at every corner.
   * - 2
     - Released from vdd through the feedback resistor, xi seeds under 1 uA of motional current, so
       growth needs about ten time constants and start-up misses 1 us at slow_cold and fast_hot.
     - serious
     - xi and xo are held at vdd while disabled with the NMOS foot open, so enabling drops xo by
       about vdd in 0.2 ns. xi follows xo down through Cp, so the kick seeds 0.2 to 0.28 mA rather
       than 0.5 mA, and the swing still settles within 0.5 us at every corner.
     - Row ``osc_startup``, and ``startup.motional_ma``, the seeded motional current.
   * - 3
     - At the swap each comparator gate, still charged to one sample, lands on the other hold
       capacitor. With 0.3 pF holds the swapped compare sees only 0.36 to 0.46 of the difference.
     - serious
     - Hold capacitors of at least 1.5 pF and ten times the comparator's input capacitance. The
       comparator gates are shorted together whenever the crossbar is open, and the crossbar moves
       only while the latch is in reset.
     - Row ``decision`` with 30 mismatch samples, and ``decide.swapped_gain``.
   * - 4
     - A peak detector sized for its ripple settles too slowly, so a code step is 20 to 30% short
       at the hold, and holds that start from 0 V make the first comparison stale.
     - serious
     - Detector time constant of at most 7 ns with the hold attached, ripple filtered by the
       track-and-hold's own RC, and both holds tracking over the last four clocks of the wait.
     - Row ``cal_loss`` at every corner, and ``decide.settle_mv``, the detector's error 40 ns after
       an amplitude step.
   * - 5
     - Switching bank bits on steps the tank by 0.10 to 0.24 V. The detector follows the kick at
       once and sheds it slowly, so with the best code at 5 or lower the climb freezes early.
     - major
     - Off drains held at vdd/2, gate edges slowed to about 2 ns, and the kick counted in the
       detector's settling.
     - Row ``cal_loss``, and ``make cal-60ff``, the calibration with 60 fF added to the tank
       (recorded in ``runs/``: best code 7 rather than 5 in this design, frozen on it).
   * - 6
     - With C1 and C2 at 0.6 pF the carrier sits on the 2.4835 GHz band edge.
     - major
     - C1 and C2 near 0.9 pF for 2.479 GHz, and a 20 fF trim step.
     - ``startup.freq_ghz`` at every corner.
   * - 7
     - The decision window had no lines for kickback, droop and noise, and kT/C took most of what
       was left.
     - major
     - Window rebudgeted at 6.1 mV with larger holds.
     - Row ``decision``. The yield run with the measured offset and noise is pending with the model.
   * - 8
     - With a 20 fF step one code detunes the tank by only x = 0.14, so the climb can split two
       codes short of the peak and lose 3.7%.
     - major
     - Effective step of 26 to 30 fF, so x stays at least 0.18.
     - Row ``cal_loss`` at every corner. The yield over the corners' tank parameters is pending
       with the model.
   * - 9
     - A PA model returned to vss draws 0.6 mA of DC from the tank and is counted as buffer power.
     - major
     - The PA input model returns to ``vdd_buf``.
     - Row ``power`` at tt.
   * - 10
     - While the latch waits in reset its gates sit near 0 V. The first compare charges them from
       the holds and pulls both samples down, so a later step against the depleted sample of code 8
       reads as rising and the climb can freeze one code off the peak.
     - serious
     - Over the last four clocks of the wait both holds track and the crossbar is closed straight,
       so the gates start at the envelope. The crossbar opens before the first hold.
     - ``make cal-peak84``, ``calibrate`` with 30 fF added to the tank so that its peak sits near
       code 8.4 (recorded in ``runs/``: frozen on code 8, the best fixed code). The case held, so
       it stays a recorded run and adds no 25-minute corner to CI.
   * - 11
     - ``best_amplitude`` and ``bank_range`` must hold for the extracted core, but they read the
       schematic ``sweep``, which misses the wiring resistance and the 30 to 60 fF of extracted
       capacitance.
     - serious
     - The core is drawn, and every bench of the whole circuit simulates the three cells from
       their extraction (their layout keys in the models configuration). A layout that is missing
       fails the extraction, and with it every bench.
     - ``best_amplitude`` and ``bank_range`` on the extracted core, and the analog configuration's
       ``core_best_amplitude`` from ``core_sweep``, the drawn core alone.
   * - 12
     - Only the wait looked at ``man``. Raised during the climb, it left the climb comparing the
       envelope of ``code_in`` with itself. With the tank peak at code 12 and x = 0.22, a ``man``
       pulse in the first step or the steps froze the code at 8, 9, 10 or 14 with ``done`` high,
       up to 24.9% below the best code, and the calibrator stayed on in manual mode.
     - serious
     - ``man`` high clears the logic in any state, as ``en`` low does. The calibrator is off and
       ``done`` low within one clock, the bank takes ``code_in``, and the release starts a fresh
       calibration with the 64-clock wait.
     - Rows ``logic_bench`` and ``logic_cases``: the testbench pulses ``man`` for one to three
       clocks and ``en`` low for one clock at every clock from the end of the wait to ``done``, and
       ``rst_n`` low mid-climb, on the review's tank and seven others (1305 runs). The old logic
       failed 663 of them.
   * - 13
     - ``decide`` fed the detector a pure sine, while the tank carries about 5% second harmonic near
       the best code whose phase turns with the code.
     - major
     - ``decide`` replays the tank waveform of the extracted core at its best code at tt
       (4.85% second and 0.72% third harmonic, with their phases) through 40 ohm, and each
       ladder step is measured as half the peak-to-peak swing at the tank from the raw file. A step
       counts as resolved only with its twin of the other sign, so a failing step down is not
       hidden behind a slightly larger step up. A first cut drove the real buffer and bank from a
       carrier at ``osc``. It needed 10 ps steps for the tank, 5.5 minutes a sample against 2.3,
       and its 30 samples resolved within 4.53 mV.
     - Rows ``decision`` (30 mismatch samples), ``decision_corners`` and ``swapped_gain``.
   * - 14
     - ``sweep`` ran with the detector on and a hold tracking, a state that the chip never runs in
       after ``done``.
     - major
     - ``sweep`` steps the 16 codes twice: with the detector on and its hold tracking, as the
       climb sees the tank, then with both powered down, as after ``done``. The second pass gives
       ``best_mv`` and ``best_code``. On the schematic the two passes differ by under 0.5 mV at
       the best code and pick the same code at every corner. ``core_sweep`` runs the drawn core
       with the detector off.
     - ``best_amplitude``, ``bank_range`` and ``core_best_amplitude``, and ``sweep``'s
       ``detector_code_shift``, printed at every corner.
   * - 15
     - Every on bit loaded the bank's shared vdd/2 divider, so the off drains sat at 0.15 V at code
       14 and swung below vss on each negative peak of the tank.
     - major
     - Each bit has its own divider of two 51 kohm ``rppd``. The lowest off-drain voltage over all
       codes is now 0.29 to 0.36 V on the extracted core (clean-clone run of 9299630).
     - The project's row ``off_drain`` (``sweep.off_drain_min_v`` at least 0 V at every corner).
   * - 16
     - ``sweep`` timed 89 cycles at vdd/2, near the top of the swing at ``xo``, so one fixed code
       scattered by 5 ppm and ``freq_pull`` read 14.7 ppm at fast_hot.
     - major
     - The carrier is timed by ``latos.measure.tone_fit``: a straight-line fit to every rising
       crossing of the window's mean, over 73 ns a code (48 ns since the detector-off pass was
       cut to 75 ns a code to save CI time). Its standard error is printed and is
       under 0.03 ppm. ``freq_pull`` now reads 2.1 to 2.8 ppm on the extracted core (clean-clone
       run of 9299630).
     - ``freq_pull`` (stretch), and the tests of the tone search on a distorted carrier at 16
       points a cycle, whose mean is far from vdd/2.
   * - 17
     - ``startup``, ``sweep`` and ``decide`` measured in ngspice's control language, a second and
       untested implementation. The oscillator's pole check and the ring-down wrote their own kit
       lines, and the raw reader let a file cut at an odd byte count fail with numpy's message.
     - minor
     - Every bench writes a raw file and takes its figures through ``latos.measure`` in a post
       script. The pole check is the command bench ``osc_poles`` and the ring-down the command bench
       ``ringdown``, both on signoff's header and netlist. The reader reports every cut itself.
     - The project's rows ``bondwire_damping`` (at least 30 mS at every corner) and ``ringdown_q``
       (within 5%), and the raw reader's tests of files cut at 1 to 801 bytes.
   * - 18
     - The detector follows the positive peak, which the second harmonic moves against half the
       peak-to-peak swing by several mV a code, so the envelope's best code can sit below the
       amplitude's.
     - major
     - On the schematic the two best codes were equal at every corner and crossing. On the
       extracted core with the first bank the envelope's best code was one below the amplitude's
       at fast_hot and at two of the three crossings, and at the crossing ff, 70 C and 1.08 V
       ``calibrate`` froze on that lower code, 1.81% below the best fixed code
       (``runs/cal-crossing-fast_hot_low.txt``). A detector that follows the swing was reviewed
       (cases 19 and 20) and built twice, but it is not in the product
       (``doc/notes/swing-detector-slow-corners.md``). With the redrawn bank of case 25 the two
       best codes are equal at all four corners (clean-clone run of commit b289780) and at the
       three crossings (``runs/crossings-sweep.txt``, commit a57b773).
     - The project's row ``detector_target`` (``sweep.env_code_error``, envelope's best code
       against the amplitude's, detector on, at every corner), and ``cal_loss``.

Review of the swing-following detector
--------------------------------------

The change in ``doc/notes/detector-swing-change.md`` (a PMOS follower on the negative peak, each
hold sampling env minus envn on its bottom plate and returned to a shared ``vref``) was reviewed
before any of it was built, by a reviewer who had no part in it. The reviewer worked from the
specification, the plan, the change, the six circuits, the logic and the recorded crossing runs,
by hand and with a small linear model of the detector node, the hold RC and the climb's sequence,
checked against the recorded ``env_settle_mv`` of the present circuit (0.73 against 0.80 mV at
slow_cold with fast passives, 0.28 against 0.21 mV at fast_hot at low supply). No circuit was
simulated. Numbering continues the project's table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 19
     - The hold between env and envn counts twice when the two peaks move apart, so each node
       carries 1.35 + 2 x 2.5 = 6.35 pF: at tt the settling time constant is 10.7 ns against the
       plan's 7 ns. A bottom switch drawn like the top one adds about 3.3 kOhm at slow_cold, and
       the slowest constant there becomes 25.8 ns against 13.8 ns today. At slow_cold with the
       peak at code 6.6, hold B tracks code 7 from its code-9 value for 40 ns and reads it 4.3 mV
       above code 8 against a true 10.7 mV (8.75 mV today). With the measured offset the window
       is about 4.4 mV at the tank, the compare splits, and the code freezes at 8, 3.1% down.
     - serious
     - Both bleeds near 40 uA, and a bottom switch of about 0.4 kOhm at slow_cold, sized for it or
       with envn placed at 0.8 V or above where one wide PMOS switches it. The reviewer's model
       then gives 14.4 ns, code 7 reads 8.6 mV above code 8, and the worst loss is 1.7%. The
       bottom switch's injection and dummy must then be checked against the 0.3 mV pedestal line.
       Built with both bleeds at 40 uA and a 32 um PMOS bottom switch, and drawn, but not in the
       product: at the ss corners the held level fell to about 0.36 V, where the comparator's
       input pair is barely on, and the climb froze on code 8. With vref at 0.91 of the supply
       the climb landed on the best code at tt and both ss corners, but the crossbar's
       charge-return window pulled the older sample about 5 mV low and ``decide`` resolved 4.5 mV
       instead of 1.6 mV (``doc/notes/swing-detector-slow-corners.md``, branch ``swing2``).
     - ``decide`` at slow_cold with a step whose held sample sits two codes away (9 to 7), printing
       the held difference at 40 ns against its settled value; ``sweep``'s ``env_settle`` taken on
       the held difference; ``calibrate`` at slow_cold with the peak near 6.6; ``cal_loss``.
   * - 20
     - With the bottom plate on ``vref`` (0.495 V at 1.08 V), a hold whose top starts near 0 V
       swings about 0.6 V through 7 kOhm and 2.5 pF (17.5 ns) at slow_cold, so the 80 ns precharge
       leaves hold A's code-8 sample 6.2 mV short, 4.0 to 4.3 mV at the tank. Code 9 and code 7
       are both compared against it and read high, and with the window the total reaches 7.6 to
       8.7 mV against 7.5 mV.
     - major
     - The lower switch resistance of case 19 (about 4 kOhm in all, 10 ns, a 0.25 mV shortfall), or
       idle holds parked near their working voltage. The holds are now cleared while idle and
       precharged for twelve clocks (cases 31 and 32), which serves the present detector too.
     - ``decide`` at slow_cold starting from holds at 0 V, printing the first held difference
       against its settled value; ``calibrate`` at slow_cold with the peak near 8.3.

Checked and found sound by the reviewer: the second harmonic cancels to 0.01 to 0.03 codes of
lean (4 B^2 sin^2 p / A), the uncancelled third harmonic at tt leans 0.10 codes and a gain
mismatch of 0.78 against 0.65 between the two followers 0.05 codes, against 0.55 to 0.65 codes
today; ``vref`` is common to both holds at the compare, and crossbar sharing and kickback move it
equally from both sides; the ripple of env minus envn (6 mV at 2f) is under 0.1 mV behind an RC
of 3 ns; the PMOS gate adds 45 to 60 fF at the tank, 1.6 to 2.1 codes, so the lowest best code
moves from 6 to 4, inside 1 to 14; the three switch phases end within a nanosecond, 10 ns before
the crossbar closes. The PMOS replica's level, the PMOS follower's power-down state and the
``vref`` divider were not given in the change, so they were not reviewed.

Review of the drawn core and the model
--------------------------------------

The landed circuit with its drawn core, the model and its three benches was reviewed by reading
the layout script, the GDS and the extracted netlists, the model and its benches, by replaying the
model on a clean-clone run's own block outputs, and by running ``calibrate`` at ss, 1.08 V and
70 C with worst-case passives, a corner that the specification's ranges allow and the project had
not run. Numbering continues the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 21
     - The first sample depends on where the holds powered up. At ss, 1.08 V and 70 C the
       operating point leaves both at 0.862 V, above the envelope, and only the detector's bleed
       pulls the envelope back down, so code 8 is held 65 mV high and the code freezes on 8 with
       236.4 mV against 268.2 mV at code 6. With the holds started at the supply, tt freezes on 8,
       4.6% below code 7.
     - serious
     - Each hold's top plate is clamped to vss while ``cal_on`` is low (cases 31 and 32 below), so
       every calibration starts from below the envelope, and both holds track over the last 12
       clocks of the wait. ``calibrate`` now starts both holds at the supply. At ss, 1.08 V and
       70 C it froze on code 6 with 267.78 mV and 0.189% below the best fixed code, and at tt on
       code 7 with 388.5 mV and 0.113% (``signoff sim`` at commit b5525b4, extracted core).
     - The project's row ``first_sample`` (the first held sample of code 8, holds started at vss and
       at the supply, every corner; 0.020 mV at tt and 0.031 mV at slow_hot at commit 082e50c);
       ``calibrate`` from holds at the supply; the corner ``slow_hot`` in both configurations, so
       every row is judged there.
   * - 22
     - ``cal_yield`` drew its decision errors from three mismatch seeds, whose spreads sit far from
       the 30 recorded samples (residual sigma 0.024 to 0.042 against 0.124 to 0.168 mV). With the
       30-sample figures fast_hot gives 98.9%, and the compare noise was not divided by the
       swapped gain.
     - serious
     - ``cal_yield`` measures four mismatch samples of the decision at its corner on a shortened
       offset bench (trapezoidal, ending with its last decision, thresholds within 0.003 mV of the
       long form on three seeds of four) and draws from the one-sided 90% upper bounds of each
       spread (chi-square for a sigma, Student t for a mean's magnitude). It runs 10 000 draws,
       prints the yield with its 95% Clopper-Pearson interval, and divides the compare noise by
       the lowest swapped gain that its own samples measured.
     - The locked row ``cal_yield`` at every corner, and the tests of the bounds and the interval
       against worked values.
   * - 23
     - The model's envelope ordered codes 7 and 8 opposite to the transistors at fast_hot, while
       ``model_agreement`` compared one number. The model's per-code error against the sweep spans
       -3.9 to +1.8%, far more than the 0.26% envelope difference that decides the row.
     - serious
     - ``model_fit`` steps the drawn core through all 16 codes with the detector on, compares
       amplitude and envelope code by code, and prints the worst error of each. The model's tank
       is measured again under each code's own swing (bank, detector, coil and PA input), which
       removed a tilt of the amplitude error from -0.5 to +2.3% across the codes. The lean of the
       positive peak stays until a swing-following detector works at every corner
       (``doc/notes/swing-detector-slow-corners.md``).
     - The project's row ``model_env_code`` (model's envelope best code equal to the core's, every
       corner), and the locked ``model_agreement``.
   * - 24
     - The yield was judged at one tank per corner. With the coil spread by 10% the model gives
       98.4% at slow_cold.
     - major
     - ``cal_yield`` also draws the coil's inductance within 5% and the PA input's capacitance within
       10% per calibration, uniformly, with the same decision errors, and judges each draw against
       its own tank's best code.
     - The project's row ``cal_yield_tolerance`` (at least 99% within 3%, every corner).
   * - 25
     - The extracted bank's steps run from 17 to 47 fF, because each bit's divider and drain bus
       load its drains and neighbouring buses couple, and the dividers draw static current through
       every bit that is on.
     - serious
     - A bank drawn again from one unit slice (a 5.1 um MIM over its own 12 um switch, each drain
       biased from the bit's line through a 0.15 by 2 um NMOS, the line at vdd/2 while the bit is
       off and 0 V while it is on) is in the product. Its smallest step gives x of 0.206 at
       fast_hot and 0.206 to 0.262 over the four corners, with a DNL within +0.10 and -0.05
       (clean-clone run of commit b289780).
     - The project's row ``bank_step`` in the drawn core's configuration (smallest step as
       x = 2 Q df/f, at least 0.18 at every corner, DNL printed).
   * - 26
     - Each slice reaches its MIM through single vias and a thin riser and returns on a thin rail,
       an estimated 14 to 42 ohm per slice that no netlist holds, because signoff extracts
       capacitance only.
     - serious (estimated)
     - The redrawn bank of case 25 has via arrays on every slice's path to its MIM and a Metal1
       and Metal2 source strap tapped under every slice. Its estimate from the GDS and the kit's
       sheet and via resistances is 5.5 to 5.9 ohm a slice at tt against 47 to 65 ohm for the
       first bank, and signoff's RC extraction of that layout agreed within 0.15 ohm per part of
       the path. The model's tank puts each slice behind its estimated resistance, 0.41% of the
       tank's conductance at the best code at fast_hot.
     - ``model_fit`` and ``cal_yield`` on the model's tank, and a ``tool:`` row on the pending list,
       since the configurations extract capacitance only.
   * - 27
     - The phase-noise estimate has no flicker term. With Leeson's (1 + fc/df) at a 1/f corner
       of 2 to 10 MHz the estimate moves from -151 to between -146 and -140 dBc/Hz.
     - major
     - ``phase_noise`` sweeps the same ``.noise`` from 1 kHz to 1 GHz and takes each device's flicker
       over its own white noise, weighted by that device's share of the series noise at the
       carrier. The corner is 3.2 to 3.7 MHz, set by the inverter's devices, and the printed
       estimate carries Leeson's (1 + fc/df): L(1 MHz) -143.6 to -145.1 dBc/Hz against -150.2 to
       -151.4 without it (``signoff sim`` at commit 45e0de6). Offsets below the corner, 1 MHz and
       100 kHz among them, are flagged.
     - The locked row ``phase_noise`` at every corner, with the factor, and the tests of the factor
       worked by hand (+3.01 dB at the corner, +10.41 dB a decade below).
   * - 28
     - ``make calibrate`` in a fresh clone stopped at the layout script, because only ``.ci/run``
       installed gdstk.
     - major
     - The Makefile installs the packages of ``requirements.txt`` into both Pythons once, as a
       prerequisite of ``all``.
     - ``.ci/run`` no longer installs the packages itself, so its ``make all`` in a clean clone
       does it (run of commit 3ebdaef). A clone of commit 8c09204 in an empty folder, run with an
       empty HOME and a new Python virtual environment that held no packages as ``python3``,
       installed them itself and ``make calibrate`` printed 388.5 mV at tt, the CI figure. The
       layout's Python was the machine's own, which already had gdstk.
   * - 29
     - CI took 2567 s on a loaded machine, and a fourth corner adds to it.
     - major
     - The benches that do not judge start-up start the oscillator from a seeded motional current:
       ``sweep`` reaches its first code at 450 ns instead of 900 ns with the swing within 0.01% of
       its final value, and its figures at tt unchanged (best 392.52 against 392.51 mV;
       ``freq_pull``, a stretch row, 5.61 against 4.56 ppm, read at code 0 just after the step from
       code 15). The offset samples of ``cal_yield`` are a quarter shorter (case 22).
     - CI's time, in the README and the CI-time note.
   * - 30
     - Schematic junction areas smaller than drawn, no wire joining the three tank pins, no end
       dummies on the mirrors, and a slice swap that keeps each bit's count passes LVS.
     - minor
     - Built with the redrawn bank of case 25 (junction areas from the extraction, end dummies on
       the tuned buffer's mirror, the layout script asserting each bit's slice count and centroid).
       The wire joining the three tank pins is not yet a wire load.
     - The layout script's assertions, and the drawn core's LVS with the fault
       ``bank_track_typo``.

Review of the hold clear and the slice-biased bank
--------------------------------------------------

The change in ``doc/notes/hold-clear-bank-bias-change.md`` (each hold's top plate clamped to vss
while the calibrator is idle, and every bank slice biased through its own resistor from a bit
line that sits at vdd/2 while the bit is off and at 0 V while it is on) was reviewed before it was
built, by a reviewer who had no part in it. The reviewer worked from the specification, the plan,
the change, the circuits and the logic, by reading and arithmetic with the kit's MIM and rppd
figures (1.5 fF/um2 and 40 aF/um, 260, 234 and 286 ohm a square, the rppd model's end
capacitance). No circuit was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 31
     - The last part of a follower's approach from below is small-signal at its bleed current, and
       both holds track together, so the precharge's slowest time constant is
       (2/g + Rsw/2) times twice the hold: 17.8 ns at slow_cold and 19.6 ns at ss, 1.08 V and
       70 C with worst-case passives. From the clamped start the four-clock precharge leaves 4.1
       and 5.7 mV of a 0.65 V step at the hold, and code 8's sample is held low, as in case 20.
     - major
     - The precharge grows to 12 clocks (240 ns, both holds tracking from wait clock 52), which
       costs no calibration time and leaves microvolts.
     - The project's row ``first_sample`` (holds started at vss and at the supply, every corner).
   * - 32
     - The change quotes env minus envn as 0.6 to 0.8 V and the clamp's drain at up to 1.2 V,
       while the swing detector puts vref plus env minus envn near 0.65 V, so the step and the held
       level disagree, and 1.3 V times e^-8 is 0.44 mV, not 0.25 mV.
     - minor
     - The step, the held level and the clamp's drain voltage are restated from the detector's
       levels when the swing detector is built.
     - ``first_sample``
   * - 33
     - Each drain now carries its own resistor's end capacitance (4.8 fF) beside its junctions
       and wire, about 50 fF in all. The step per code is Cm^2/(Cm + Cx): 25.0 fF at tt, but 21.5
       to 22.2 fF at fast_hot, x = 0.164 to 0.170 on every code against 0.18.
     - serious
     - The unit MIM grows to about 5.0 to 5.1 um (23.9 to 25.1 fF at fast_hot), with the bank's
       range rechecked.
     - ``bank_step``, with the 5.1 um unit in the product: x of 0.206 to 0.262 over the four
       corners.
   * - 34
     - An off slice seen from the tank has Q = w Rd Cx (Cm + Cx)/Cm, 15 to 19 with 52 kOhm, not
       about 40, and at codes 4 to 7 the off slices load the tank with 72 to 115 uS against 23 to
       70 uS today, 2.2 to 2.9% of amplitude. A 0.5 um rppd is a distributed RC line at 2.48 GHz,
       whose admittance at the drain is about 36 uS whatever its length.
     - major
     - Each drain is biased through an element with little RF admittance, for example a weak
       long-channel device from the bit line as the oscillator's trim bank does, or else through
       0.5 by 200 um of rppd. The gap between the distributed line and its lumped model is listed
       as pending while signoff extracts capacitance only.
     - ``best_amplitude`` and ``core_best_amplitude`` at slow_hot, and the pending list.

Checked and found sound by the reviewer: the clamp's leakage (tens of pA at fast_hot against the
2.3 nA that the droop budget allows, and matched between the holds) and its charge injection
(``onb`` moves only on registered ``cal_on`` edges, 60 clocks before the first track); that no
sequence of ``en``, ``rst_n`` and ``man`` starts a hold uncleared, because every entry to the wait
passes through IDLE with ``cal_on`` low, and a partial clear only lowers the held voltage; the off
drains at 0.53 to 0.65 V with a lowest settled drain of 0.26 V; bit 3's recharge after it turns off
(23 to 26 ns, about 0.3 fF of junction capacitance left to settle after 40 ns); and the static
current (4.8 to 7.1 uA for each off bit, none for a bit that is on).

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 35
     - ``en`` tied high through a slow supply ramp freezes the climb on a wrong code, and trim 0
       fails ``best_amplitude`` at slow_hot. The datasheet said neither and misquoted the
       calibration time.
     - major
     - The datasheet states all three.
     - Datasheet only.
