#!/usr/bin/env python3
"""Figures of the sweep bench from its raw file."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from latos import measure, rawfile  # noqa: E402

# timing of benches/sweep.sp
DETECTOR_ON = 450e-9
DWELL_ON = 50e-9
DWELL_OFF = 60e-9
SECOND = DETECTOR_ON + 16 * DWELL_ON + DWELL_OFF
CODES = 16


def code_at(wave, time, at, half):
    index = np.searchsorted(time, at)
    return sum(1 << bit for bit in range(4) if wave[f"v(b{bit})"][index] > half)


def checked_start(wave, time, start, dwell, code, half):
    """Start of a code's window, after checking that the bank really holds that code."""
    held = code_at(wave, time, start + dwell / 2, half)
    if held != code:
        raise SystemExit(f"sweep: code {held} in the window of code {code} at {start * 1e9:.0f} ns")
    return start


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = rawfile.read(folder / "sweep.raw")
    time = wave["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    half = vdd / 2

    # detector on and tracking, as the climb sees the tank
    on_amplitude, envelope, envelope_40ns = [], [], []
    for code in range(CODES):
        start = checked_start(wave, time, DETECTOR_ON + code * DWELL_ON, DWELL_ON, code, half)
        on_amplitude.append(measure.peak_amplitude(time, wave["v(tank)"], start + 30e-9, start + 48e-9))
        _, late = measure.window(time, wave["v(vhold)"], start + 48.8e-9, start + 49.6e-9)
        _, early = measure.window(time, wave["v(vhold)"], start + 39.6e-9, start + 40.4e-9)
        envelope.append(late.mean())
        envelope_40ns.append(early.mean())

    # detector and hold powered down, as after done
    amplitude, frequency, error, supply, lowest_drain, shape = [], [], [], [], [], []
    for code in range(CODES):
        start = checked_start(wave, time, SECOND + code * DWELL_OFF, DWELL_OFF, code, half)
        stop = start + DWELL_OFF - 2e-9
        amplitude.append(measure.peak_amplitude(time, wave["v(tank)"], start + 40e-9, stop))
        tone, spread = measure.tone_fit(time, wave["v(xo)"], start + 25e-9, stop)
        frequency.append(tone)
        error.append(spread / tone)
        shape.append(measure.harmonic_shape(time, wave["v(tank)"], start + 40e-9, stop, tone, 3))
        _, current = measure.window(time, wave["i(vbuf)"], start + 40e-9, stop)
        supply.append(-current.mean())
        drains = [measure.window(time, wave[f"v(xbank.d{bit}_{index})"], start + 20e-9, stop)[1].min()
                  for bit in range(4) if not (code >> bit) & 1 for index in range(2 ** bit)]
        lowest_drain.append(min(drains) if drains else np.inf)

    best_code, best = measure.best_of(amplitude)
    on_code, _ = measure.best_of(on_amplitude)
    envelope_code, _ = measure.best_of(envelope)
    shift = (max(frequency) - min(frequency)) / np.mean(frequency)

    # envelope gain near the peak, against the lowest code within 80 % of it
    near = [code for code in range(CODES) if on_amplitude[code] >= 0.8 * on_amplitude[on_code]]
    low_code = min(near, key=lambda code: on_amplitude[code])
    gain = (envelope[on_code] - envelope[low_code]) / (on_amplitude[on_code] - on_amplitude[low_code])

    for code in range(CODES):
        print(f"amp_c{code}_mv = {amplitude[code] * 1e3:.2f}")
    for code in range(CODES):
        print(f"on_amp_c{code}_mv = {on_amplitude[code] * 1e3:.2f}")
        print(f"env_c{code}_mv = {envelope[code] * 1e3:.2f}")
    for code in range(CODES):
        print(f"freq_c{code}_ghz = {frequency[code] / 1e9:.7f}")
    # the tank's shape at the best code, which decide replays
    ratios, phases = shape[best_code]
    for order, (ratio, phase) in enumerate(zip(ratios, phases), start=2):
        print(f"h{order}_pct = {ratio * 100:.3f}")
        print(f"h{order}_deg = {phase:.1f}")
    print(f"best_mv = {best * 1e3:.2f}")
    print(f"best_code = {best_code}")
    print(f"on_best_code = {on_code}")
    print(f"env_best_code = {envelope_code}")
    print(f"detector_code_shift = {on_code - best_code}")
    print(f"env_code_error = {abs(envelope_code - on_code)}")
    print(f"shift_ppm = {shift * 1e6:.3f}")
    print(f"freq_error_ppm = {max(error) * 1e6:.4f}")
    print(f"buffer_power_mw = {supply[best_code] * vdd * 1e3:.4f}")
    print(f"off_drain_min_v = {min(lowest_drain):.4f}")
    print(f"off_drain_c14_v = {lowest_drain[14]:.4f}")
    print(f"env_gain = {gain:.4f}")
    print(f"env_settle_mv = {max(abs(a - b) for a, b in zip(envelope, envelope_40ns)) * 1e3:.3f}")


if __name__ == "__main__":
    main()
