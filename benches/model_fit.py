#!/usr/bin/env python3
"""model_fit: the model's best-code amplitude against a short run of the extracted core at that code."""
import sys

import numpy as np

import model_blocks as blocks
from model_blocks import measure, model, rawfile, spice

# The core settles for SETTLE after the buffer is enabled, then its swing is read over WINDOW. The
# buffer's gate bias takes about 25 ns to come up, and at 30 ns the swing still grew 0.5% in 4 ns.
SETTLE = 50e-9
WINDOW = 8e-9


def core_amplitude(code, swing):
    """Peak amplitude at the PA input of the drawn core held at one code, driven at the oscillator's swing."""
    stop = SETTLE + WINDOW
    lines = blocks.bias_lines() + blocks.code_lines(code) + [
        f"Vosc osc_src 0 sin(0.4 {swing} {blocks.CARRIER})", f"Rosc osc_src osc {blocks.OSC_SOURCE_OHM}",
        "Ven en_src 0 pwl(0 0 2n 0 2.2n {vdd})", "Ren en_src en_in 1k", "Xben en en_in vdd 0 sg13g2_buf_1",
        "Von on_in 0 0", "Xbon on on_in vdd 0 sg13g2_buf_1",
        "Xbuf osc tank en ibias vdd 0 tuned_buffer",
        "Xbank tank b3 b2 b1 b0 vdd 0 cap_bank",
        "Xdet tank env on ibias vdd 0 env_detector",
        "Xcoil tank vdd tank_coil", "Xpa tank vdd pa_input",
        f".tran 10p {stop:.4g} 0 10p",
        ".control", "save v(tank) v(osc)", "run", "set filetype=binary", "write core.raw", ".endc",
    ]
    (path,) = blocks.run_ngspice("core_tran", lines, ["core.raw"])
    wave = rawfile.read(path)
    return measure.peak_amplitude(wave["time"], wave["v(tank)"], SETTLE, stop)


def main():
    swing = blocks.oscillator_swing()
    tank = blocks.model_tank(swing)
    amplitudes = tank["amplitudes"]
    best_code, best = measure.best_of(amplitudes)
    simulated = core_amplitude(best_code, swing)
    for code in range(model.CODES):
        print(f"model_c{code}_mv = {amplitudes[code] * 1e3:.2f}")
    capacitance = model.tank_capacitance(tank["admittance"][:, 0], blocks.CARRIER, blocks.COIL_HENRY)
    print(f"bank_step_ff = {np.mean(np.diff(capacitance)) * 1e15:.2f}")
    print(f"detuning_per_code = {np.mean(np.abs(np.diff(tank['detuning']))):.4f}")
    print(f"osc_swing_mv = {swing * 1e3:.2f}")
    print(f"model_best_code = {best_code}")
    print(f"model_best_mv = {best * 1e3:.2f}")
    print(f"core_best_mv = {simulated * 1e3:.2f}")
    print(f"best_error_pct = {abs(best / simulated - 1) * 100:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError) as error:
        sys.exit(f"model_fit: {error}")
