#!/usr/bin/env python3
"""Figures of the start-up bench from its raw file."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from latos import measure, rawfile  # noqa: E402

# timing of benches/startup.sp
ENABLE = 50e-9
CHECK = ENABLE + 1e-6
# The swing reads within 0.01% of its value at 2.4 us from 1.2 us on at every corner, so the
# final value is read from 1.2 us.
FINAL = [(1.2e-6 + 20e-9 * index, 1.22e-6 + 20e-9 * index) for index in range(5)]
CARRIER = (1.1e-6, 1.3e-6)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = rawfile.read(folder / "startup.raw")
    time = wave["time"]
    osc = wave["v(osc)"]

    _, motional = measure.window(time, wave["i(@r.xres.rx[i])"], ENABLE, ENABLE + 20e-9)
    checked = measure.peak_amplitude(time, osc, CHECK - 5e-9, CHECK + 5e-9)
    final = np.mean([measure.peak_amplitude(time, osc, *span) for span in FINAL])
    frequency, spread = measure.tone_fit(time, osc, *CARRIER)
    _, current = measure.window(time, wave["i(vosc)"], FINAL[0][0], FINAL[-1][1])
    _, supply = measure.window(time, wave["v(vdd_osc)"], FINAL[0][0], FINAL[-1][1])

    print(f"motional_ma = {np.abs(motional).max() * 1e3:.3f}")
    print(f"amplitude_mv = {final * 1e3:.2f}")
    print(f"settle_error_pct = {abs(checked / final - 1) * 100:.4f}")
    print(f"freq_ghz = {frequency / 1e9:.6f}")
    print(f"freq_error_ppm = {spread / frequency * 1e6:.4f}")
    print(f"osc_power_mw = {-current.mean() * supply.mean() * 1e3:.4f}")


if __name__ == "__main__":
    main()
