#!/usr/bin/env python3
"""Figures of the calibrate bench from its raw file."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from latos import measure, rawfile  # noqa: E402

CLOCK = 20e-9
# timing of benches/calibrate.sp: worst-case done is at 2.25 us
MANUAL_START = 2.32e-6
CODE_TIME = 15e-9
SETTLE = 9e-9
CAL_WINDOW = (2.265e-6, 2.31e-6)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = rawfile.read(folder / "calibrate.raw")
    time = wave["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    half = vdd / 2

    start = measure.first_crossing(time, wave["v(xdut.track_a)"], half, rising=False)
    done = measure.first_crossing(time, wave["v(done)"], half, rising=True)
    if done > CAL_WINDOW[0]:
        raise SystemExit(f"calibrate: done at {done * 1e6:.3f} us, after the measuring window")

    bits = [wave[f"v(code{bit})"] for bit in range(4)]
    at = np.searchsorted(time, CAL_WINDOW[0])
    code = sum((1 << bit) for bit in range(4) if bits[bit][at] > half)

    amplitude = measure.peak_amplitude(time, wave["v(tank)"], *CAL_WINDOW)
    supply = wave["i(vosc)"] + wave["i(vbuf)"]
    _, current = measure.window(time, supply, *CAL_WINDOW)
    power = -current.mean() * vdd

    fixed = []
    for step in range(16):
        begin = MANUAL_START + step * CODE_TIME + SETTLE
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
