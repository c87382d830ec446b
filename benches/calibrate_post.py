#!/usr/bin/env python3
"""Figures of the calibrate bench from its raw file."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from latos import measure, rawfile  # noqa: E402

# timing of benches/calibrate.sp: the timer counts 1 V a microsecond from done, manual mode
# follows 170 ns after done and the fixed codes start at 175 ns, one every 15 ns
TIMER_COUNT = 0.175
CODE_TIME = 15e-9
SETTLE = 9e-9
CAL_WINDOW = (120e-9, 165e-9)


def pins_code(time, bits, at, half):
    """Code on the four code pins at one instant."""
    return sum((1 << bit) for bit in range(4) if measure.value_at(time, bits[bit], at) > half)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = rawfile.read(folder / "calibrate.raw")
    time = wave["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    half = vdd / 2

    start = measure.first_crossing(time, wave["v(xdut.track_a)"], half, rising=False)
    done = measure.first_crossing(time, wave["v(done)"], half, rising=True)
    manual = measure.first_crossing(time, wave["v(timer)"], TIMER_COUNT, rising=True)
    if measure.first_crossing(time, wave["v(man)"], half, rising=True) < done + CAL_WINDOW[1]:
        raise SystemExit("calibrate: manual mode began inside the calibrated window")

    bits = [wave[f"v(code{bit})"] for bit in range(4)]
    cal_window = (done + CAL_WINDOW[0], done + CAL_WINDOW[1])
    code = pins_code(time, bits, cal_window[0], half)

    amplitude = measure.peak_amplitude(time, wave["v(tank)"], *cal_window)
    supply = wave["i(vosc)"] + wave["i(vbuf)"]
    _, current = measure.window(time, supply, *cal_window)
    power = -current.mean() * vdd

    fixed = []
    for step in range(16):
        begin = manual + step * CODE_TIME + SETTLE
        if pins_code(time, bits, begin, half) != step:
            raise SystemExit(f"calibrate: the code pins do not read {step} in its fixed-code window")
        fixed.append(measure.peak_amplitude(time, wave["v(tank)"], begin, begin + CODE_TIME - SETTLE - 1e-9))
    best_code, best = measure.best_of(fixed)

    for step, value in enumerate(fixed):
        print(f"fixed_c{step}_mv = {value * 1e3:.2f}")
    print(f"cal_code = {code}")
    print(f"best_fixed_code = {best_code}")
    print(f"best_fixed_mv = {best * 1e3:.2f}")
    print(f"amplitude_mv = {amplitude * 1e3:.2f}")
    # the calibrated code cannot beat the best fixed one; a small negative is window jitter
    loss = 100 * (best - amplitude) / best
    print(f"loss_raw_pct = {loss:.3f}")
    print(f"loss_pct = {max(loss, 0.0):.3f}")
    print(f"freeze_us = {(done - start) * 1e6:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
