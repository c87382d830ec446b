#!/usr/bin/env python3
"""model_fit: the model against the extracted core, at the best code and code by code with the detector on."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import model_blocks as blocks
from model_blocks import measure, model, rawfile, spice

# The core settles for SETTLE after the buffer is enabled, then its swing is read over WINDOW. The
# buffer's gate bias takes about 25 ns to come up, and at 30 ns the swing still grew 0.5% in 4 ns.
SETTLE = 50e-9
WINDOW = 8e-9

# Codes 0 to 15 in one run from SETTLE, DWELL each, as in sweep's detector-on pass. The tank is
# fitted over TANK_WINDOW of each dwell and the envelope averaged over whole carrier periods from
# ENVELOPE_START, where it is within about 0.03 mV of its settled level after a 10 mV step.
DWELL = 50e-9
TANK_WINDOW = (30e-9, 48e-9)
ENVELOPE_START = 40e-9
ENVELOPE_PERIODS = 20
BIT_SKEW = 50e-12
PARALLEL_RUNS = int(os.environ.get("MODEL_FIT_PARALLEL", "2"))


def core_lines(detector_on):
    """The drawn core driven at the oscillator's swing through its source resistance, buffer enabled at 2 ns."""
    return [
        f"Rosc osc_src osc {blocks.OSC_SOURCE_OHM}",
        "Ven en_src 0 pwl(0 0 2n 0 2.2n {vdd})", "Ren en_src en_in 1k", "Xben en en_in vdd 0 sg13g2_buf_1",
        f"Von on_in 0 {'{vdd}' if detector_on else '0'}", "Xbon on on_in vdd 0 sg13g2_buf_1",
        "Xbuf osc tank en ibias vdd 0 tuned_buffer",
        "Xbank tank b3 b2 b1 b0 vdd 0 cap_bank",
        "Xdet tank env on ibias vdd 0 env_detector",
        "Xcoil tank vdd tank_coil", "Xpa tank vdd pa_input",
    ]


def core_amplitude(code, swing):
    """Peak amplitude at the PA input of the drawn core held at one code, driven at the oscillator's swing."""
    stop = SETTLE + WINDOW
    lines = blocks.bias_lines() + blocks.code_lines(code) + [f"Vosc osc_src 0 sin(0.4 {swing} {blocks.CARRIER})"]
    lines += core_lines(detector_on=False) + [
        f".tran 10p {stop:.4g} 0 10p",
        ".control", "save v(tank) v(osc)", "run", "set filetype=binary", "write core.raw", ".endc",
    ]
    (path,) = blocks.run_ngspice("core_tran", lines, ["core.raw"])
    wave = rawfile.read(path)
    return measure.peak_amplitude(wave["time"], wave["v(tank)"], SETTLE, stop)


def stepped_code_lines():
    """Bank bits through the logic's buffers, code k held from SETTLE + k DWELL; each bit 50 ps after the one below."""
    lines = []
    for bit in range(4):
        width = DWELL * 2 ** bit
        delay = SETTLE + width + bit * BIT_SKEW
        lines += [f"Vb{bit} s{bit} 0 pulse(0 {{vdd}} {delay:.6g} 0.2n 0.2n {width - 0.2e-9:.6g} {2 * width:.6g})",
                  f"Xd{bit} b{bit} s{bit} vdd 0 sg13g2_buf_1"]
    return lines


def core_codes(swing):
    """Amplitude at the PA input and envelope of the drawn core with the detector on, codes 0 to 15 in one run."""
    stop = SETTLE + model.CODES * DWELL
    lines = blocks.bias_lines() + stepped_code_lines() + [f"Vosc osc_src 0 sin(0.4 {swing} {blocks.CARRIER})"]
    lines += core_lines(detector_on=True) + [
        "XCWenv env 0 cparasitic c=15f",
        f".tran 10p {stop:.6g} 0 10p",
        ".control", "save v(tank) v(env) v(b0) v(b1) v(b2) v(b3)", "run", "set filetype=binary",
        "write core_codes.raw", ".endc",
    ]
    (path,) = blocks.run_ngspice("core_codes", lines, ["core_codes.raw"])
    wave = rawfile.read(path)
    time = wave["time"]
    half = 0.5 * blocks.supply()
    period = 1.0 / blocks.CARRIER
    amplitudes, envelopes = [], []
    for code in range(model.CODES):
        start = SETTLE + code * DWELL
        middle = np.searchsorted(time, start + DWELL / 2)
        held = sum(1 << bit for bit in range(4) if wave[f"v(b{bit})"][middle] > half)
        if held != code:
            raise blocks.BlockError(f"code {held} in the window of code {code} at {start * 1e9:.0f} ns")
        phasors = measure.harmonic_phasors(time, wave["v(tank)"], start + TANK_WINDOW[0], start + TANK_WINDOW[1],
                                           blocks.CARRIER, blocks.HARMONICS)
        amplitudes.append(model.amplitude(phasors))
        envelopes.append(measure.average(time, wave["v(env)"], start + ENVELOPE_START,
                                         start + ENVELOPE_START + ENVELOPE_PERIODS * period))
    return np.asarray(amplitudes), np.asarray(envelopes)


def main():
    swing = blocks.oscillator_swing()
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        codes_run = pool.submit(core_codes, swing)
        buffer = pool.submit(blocks.buffer_currents, swing)
        admittance_off = pool.submit(blocks.tank_admittances, False)
        admittance_on = pool.submit(blocks.tank_admittances, True)
        tanks = pool.submit(lambda: blocks.large_signal_tanks(swing, buffer.result(), admittance_off.result(),
                                                              admittance_on.result()))
        tank, during = tanks.result()
        amplitudes = tank["amplitudes"]
        best_code, best = measure.best_of(amplitudes)
        best_run = pool.submit(core_amplitude, best_code, swing)
        gain_run = pool.submit(blocks.detector_gain, during["phasors"][best_code])
        simulated, gain = best_run.result(), gain_run.result()
        core_amplitudes, core_envelopes = codes_run.result()

    # code by code with the detector on, as the climb sees the tank. The model's envelope is a
    # change from the detector's rest level, so both are compared from their value at the
    # transistors' best envelope code.
    model_amplitudes = during["amplitudes"]
    model_envelopes = model.envelope(during["phasors"], gain)
    core_code, _ = measure.best_of(core_envelopes)
    model_code, _ = measure.best_of(model_envelopes)
    amplitude_code, amplitude_error = measure.worst_error(model_amplitudes, core_amplitudes, relative=True)
    envelope_code, envelope_error = measure.worst_error(model_envelopes - model_envelopes[core_code],
                                                        core_envelopes - core_envelopes[core_code])
    step_code, step_error = measure.worst_error(np.diff(model_envelopes), np.diff(core_envelopes))

    for code in range(model.CODES):
        print(f"model_c{code}_mv = {amplitudes[code] * 1e3:.2f}")
    for code in range(model.CODES):
        print(f"on_model_c{code}_mv = {model_amplitudes[code] * 1e3:.2f}")
        print(f"on_core_c{code}_mv = {core_amplitudes[code] * 1e3:.2f}")
        print(f"env_model_c{code}_mv = {model_envelopes[code] * 1e3:.3f}")
        print(f"env_core_c{code}_mv = {core_envelopes[code] * 1e3:.3f}")
    capacitance = model.tank_capacitance(tank["admittance"][:, 0], blocks.CARRIER, blocks.COIL_HENRY)
    print(f"bank_step_ff = {np.mean(np.diff(capacitance)) * 1e15:.2f}")
    print(f"wiring_loss_us = {tank['wiring'][best_code, 0].real * 1e6:.2f}")
    print(f"wiring_loss_pct = {tank['wiring'][best_code, 0].real / tank['admittance'][best_code, 0].real * 100:.2f}")
    print(f"detuning_per_code = {np.mean(np.abs(np.diff(tank['detuning']))):.4f}")
    print(f"osc_swing_mv = {swing * 1e3:.2f}")
    print(f"detector_gain = {gain:.4f}")
    print(f"model_best_code = {best_code}")
    print(f"model_best_mv = {best * 1e3:.2f}")
    print(f"core_best_mv = {simulated * 1e3:.2f}")
    print(f"best_error_pct = {abs(best / simulated - 1) * 100:.2f}")
    print(f"worst_amplitude_error_pct = {abs(amplitude_error) * 100:.2f}")
    print(f"worst_amplitude_error_code = {amplitude_code}")
    print(f"worst_envelope_error_mv = {abs(envelope_error) * 1e3:.3f}")
    print(f"worst_envelope_error_code = {envelope_code}")
    print(f"worst_envelope_step_error_mv = {abs(step_error) * 1e3:.3f}")
    print(f"worst_envelope_step_error_code = {step_code}")
    print(f"core_env_best_code = {core_code}")
    print(f"model_env_best_code = {model_code}")
    print(f"envelope_code_error = {model_code - core_code}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError) as error:
        sys.exit(f"model_fit: {error}")
