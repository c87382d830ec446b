#!/usr/bin/env python3
"""cal_yield: 1000 seeded model calibrations with the offset and noise measured at this corner."""
import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import decision_stats
import model_blocks as blocks
from model_blocks import measure, model, spice

DRAWS = 1000
SEED = 20261
LOSS_LIMIT = 0.03

# Mismatch seeds of the comparator and holds measured in this run. One seed costs 60 to 110 s of
# CPU, so CI measures three; make offset-corners records all 30 at each corner.
OFFSET_SEEDS = range(1, 4)
PARALLEL_RUNS = 5


def tank_and_gain(swing, buffer, admittance_off, admittance_on):
    """The tank after calibration (detector off) and during the climb (on), and the detector's gain at the best code."""
    after = blocks.model_tank(swing.result(), False, buffer.result(), admittance_off.result())
    during = blocks.model_tank(swing.result(), True, buffer.result(), admittance_on.result())
    best_code, _ = measure.best_of(after["amplitudes"])
    return after, during, blocks.detector_gain(during["phasors"][best_code])


def main():
    header, netlist, work = blocks.signoff_files()
    cells = blocks.netlist_with_cells(netlist, [decision_stats.OFFSET_DECK, decision_stats.NOISE_DECK])

    # The block runs are independent, one ngspice thread each. They run side by side so that
    # this bench, queued behind the mismatch samples of decide, does not stretch CI's tail.
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        swing = pool.submit(blocks.oscillator_swing)
        buffer = pool.submit(lambda: blocks.buffer_currents(swing.result()))
        admittance_off = pool.submit(blocks.tank_admittances, False)
        admittance_on = pool.submit(blocks.tank_admittances, True)
        noise_run = pool.submit(decision_stats.noise, header, cells, work)
        offset_runs = [pool.submit(decision_stats.offset_figures, header, cells, work, seed) for seed in OFFSET_SEEDS]
        tank = pool.submit(tank_and_gain, swing, buffer, admittance_off, admittance_on)
        measured = [run.result() for run in offset_runs]
        noise = noise_run.result()
        after, during, gain = tank.result()

    # tank: amplitudes after calibration (detector off), envelopes during the climb (on)
    amplitudes = after["amplitudes"]
    best_code, best = measure.best_of(amplitudes)
    envelopes = np.asarray([model.envelope(phasors, gain) for phasors in during["phasors"]])
    envelope_code, _ = measure.best_of(envelopes)

    # Decision errors at the holds, in volts. The offset bench gives thresholds in hold A minus
    # hold B: its straight threshold is the residual plus the comparator's own offset.
    own = np.asarray([values["offset_mv"] - values["residual_mv"] for values in measured]) * 1e-3
    residual = np.asarray([values["residual_mv"] for values in measured]) * 1e-3
    bias = np.asarray([values["present_bias_mv"] for values in measured]) * 1e-3
    errors = {
        "offset_mean": float(own.mean()),
        "offset_sigma": float(own.std(ddof=1)),
        "residual_mean": float(residual.mean()),
        "residual_sigma": float(residual.std(ddof=1)),
        "bias_mean": float(bias.mean()),
        "bias_sigma": float(bias.std(ddof=1)),
        # each held sample carries half the detector's two-sample variance and one hold's kT/C
        "hold_noise": 1e-3 * float(np.hypot(noise["detector_mv"] / np.sqrt(2), noise["one_hold_mv"])),
        "compare_noise": 1e-3 * noise["compare_mv"],
    }

    losses, codes = model.calibration_losses(amplitudes, envelopes, DRAWS, SEED, **errors)
    within = 100.0 * np.count_nonzero(losses <= LOSS_LIMIT) / DRAWS

    (work / "model.json").write_text(json.dumps({
        "corner": blocks.os.environ.get("SIGNOFF_CORNER", ""),
        "amplitudes_mv": (amplitudes * 1e3).round(3).tolist(),
        "envelopes_mv": (envelopes * 1e3).round(3).tolist(),
        "detector_gain": gain,
        "detuning": after["detuning"].round(4).tolist(),
        **{name: value * 1e3 for name, value in errors.items()},
        "codes": np.bincount(codes, minlength=model.CODES).tolist(),
    }, indent=1))

    for code in range(model.CODES):
        print(f"model_amp_c{code}_mv = {amplitudes[code] * 1e3:.2f}")
    print(f"osc_swing_mv = {swing.result() * 1e3:.2f}")
    print(f"model_best_code = {best_code}")
    print(f"model_env_best_code = {envelope_code}")
    print(f"detector_gain = {gain:.4f}")
    for name, value in errors.items():
        print(f"{name}_mv = {value * 1e3:.4f}")
    print(f"mean_loss_pct = {losses.mean() * 100:.3f}")
    print(f"worst_loss_pct = {losses.max() * 100:.3f}")
    print(f"within_3pct_pct = {within:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError) as error:
        sys.exit(f"cal_yield: {error}")
