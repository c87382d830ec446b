#!/usr/bin/env python3
"""Figures of the decide bench from its raw file."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from latos import measure, model, rawfile  # noqa: E402

# timing of benches/decide.sp
CARRIER = 2.4718e9
STEPS = 10
FIRST_START = 420e-9
STEP_TIME = 100e-9
HELD = 49.5e-9
FIRST_DECISION = 79.5e-9
SEEN_SWAPPED = 89.5e-9
SECOND_DECISION = 99.5e-9
# the envelope is averaged over five carrier periods, which at 50 ps steps keeps the error of
# a window cut off between two points small against the ripple
ENV_EARLY = 40e-9
ENV_LATE = 93e-9
ENV_PERIODS = 5
# the tank is read over 40 ns at the same phase of the 100 ns step before and after each change
TANK_WINDOW = (55e-9, 95e-9)
HARMONICS = 3

NODES = ["time", "v(tank)", "v(env)", "v(holda)", "v(holdb)", "v(xcmp.inp)", "v(xcmp.inn)", "v(dec)"]


def tank_amplitude(time, tank, start):
    """Half the tank's peak-to-peak swing, from its harmonics fitted over the step's window.

    The 50 ps time points land anywhere on the 405 ps carrier, so the highest sample can
    sit 7% below the crest, while the fitted waveform has no such error.
    """
    phasors = measure.harmonic_phasors(time, tank, start + TANK_WINDOW[0], start + TANK_WINDOW[1], CARRIER, HARMONICS)
    return model.amplitude(phasors)


def ladder_rises(step):
    """Whether ladder step 1 to 10 raises the drive: odd sizes go up then down, even ones down then up."""
    size = (step + 1) // 2
    first = step % 2 == 1
    return first if size % 2 == 1 else not first


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = rawfile.read(folder / "decide.raw")
    missing = [name for name in NODES if name not in wave]
    if missing:
        raise SystemExit(f"decide: {', '.join(missing)} missing from the raw file")
    time = wave["time"]
    half = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    held_wave = wave["v(holda)"] - wave["v(holdb)"]
    gate_wave = wave["v(xcmp.inp)"] - wave["v(xcmp.inn)"]
    period = 1 / CARRIER

    steps, right, held, swapped, settle = [], [], [], [], []
    for step in range(1, STEPS + 1):
        start = FIRST_START + STEP_TIME * (step - 1)
        before = tank_amplitude(time, wave["v(tank)"], start - STEP_TIME)
        after = tank_amplitude(time, wave["v(tank)"], start)
        change = after - before
        rising = ladder_rises(step)
        if (change > 0) != rising:
            raise SystemExit(f"decide: step {step} moved the tank by {change * 1e3:+.3f} mV, "
                             f"against the ladder's direction")

        # A - B is positive when A holds the present sample and it rose, or B does and it fell
        a_present = step % 2 == 0
        expect = a_present == rising
        first = measure.value_at(time, wave["v(dec)"], start + FIRST_DECISION) > half
        second = measure.value_at(time, wave["v(dec)"], start + SECOND_DECISION) > half
        ok = first == expect and second != expect

        difference = measure.value_at(time, held_wave, start + HELD)
        seen = -measure.value_at(time, gate_wave, start + SEEN_SWAPPED)
        early = measure.average(time, wave["v(env)"], start + ENV_EARLY, start + ENV_EARLY + ENV_PERIODS * period)
        late = measure.average(time, wave["v(env)"], start + ENV_LATE, start + ENV_LATE + ENV_PERIODS * period)

        steps.append(change)
        right.append(ok)
        held.append(difference)
        swapped.append(seen)
        settle.append(abs(early - late))
        print(f"step {step}: tank {before * 1e3:.3f} to {after * 1e3:.3f} mV, expect {int(expect)}, "
              f"decisions {int(first)} {int(second)}, held {difference * 1e3:+.3f} mV, "
              f"swapped {seen * 1e3:+.3f} mV, {'right' if ok else 'WRONG'}")

    for step, change in enumerate(steps, start=1):
        print(f"tank_step{step}_mv = {change * 1e3:.4f}")

    # swapped gain and detector settling on the largest step, up and down
    largest = [STEPS - 2, STEPS - 1]
    for index in largest:
        if abs(held[index]) < 1e-3:
            raise SystemExit(f"decide: held difference of step {index + 1} too small for a gain")
    gain = np.mean([swapped[index] / held[index] for index in largest])
    print(f"swapped_gain = {gain:.4f}")
    print(f"settle_mv = {1e3 * max(settle[index] for index in largest):.4f}")

    # last, so that the other figures are printed when it cannot be measured
    resolution = measure.resolution(steps, right)
    print(f"resolution_mv = {resolution * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, measure.MeasureError) as error:
        raise SystemExit(f"decide: {error}")
