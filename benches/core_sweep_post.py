#!/usr/bin/env python3
"""Figures of the core_sweep bench from its raw file."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from latos import measure, rawfile  # noqa: E402
from sweep_post import checked_start  # noqa: E402

# timing of benches/core_sweep.sp
START = 40e-9
DWELL = 20e-9
CODES = 16


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = rawfile.read(folder / "core_sweep.raw")
    time = wave["time"]
    half = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2

    amplitude, drive = [], []
    for code in range(CODES):
        start = checked_start(wave, time, START + code * DWELL, DWELL, code, half)
        amplitude.append(measure.peak_amplitude(time, wave["v(tank)"], start + 10e-9, start + DWELL - 0.5e-9))
        drive.append(measure.peak_amplitude(time, wave["v(osc)"], start + 10e-9, start + DWELL - 0.5e-9))
    best_code, best = measure.best_of(amplitude)

    for code in range(CODES):
        print(f"amp_c{code}_mv = {amplitude[code] * 1e3:.2f}")
    print(f"osc_mv = {min(drive) * 1e3:.2f}")
    print(f"best_mv = {best * 1e3:.2f}")
    print(f"best_code = {best_code}")


if __name__ == "__main__":
    main()
