LATOS plan review
=================

The plan of LATOS was reviewed before any circuit was drawn. The reviewers had no part in the plan
and worked concrete cases through it by hand and with a small linear model of the oscillator. A
second reading of the plan and the specification added the last two cases below. Every case here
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
     - ``sweep`` is to run on the extracted core netlist once the core is drawn, and fail when that
       netlist is missing. A separate schematic run keeps ``shift_ppm``.
     - Pending until the core is drawn (``drawn_core`` in the pending list).
