#!/usr/bin/env python3
"""cal_yield: seeded model calibrations with the decision errors measured at this corner, bounded."""
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import decision_stats
import model_blocks as blocks
from model_blocks import measure, model, spice
from latos import confidence
from osc_loop import offchip

DRAWS = 10000
SEED = 20261
PARTS_SEED = 20262
LOSS_LIMIT = 0.03
# one-sided bounds on the measured spreads, two-sided interval on the yield
CONFIDENCE = 0.9
INTERVAL = 0.95
# off-chip parts, drawn uniformly for each calibration of the tolerance figure
COIL_TOLERANCE = 0.05
PA_TOLERANCE = 0.10
# phasor sets per block of waveforms, to keep the arrays of 720 phase points small
CHUNK = 500

# Mismatch seeds of the comparator and holds measured in this run, in the short offset form.
OFFSET_SEEDS = range(1, 5)
# ngspice runs at once; each is one thread
PARALLEL_RUNS = int(os.environ.get("CAL_YIELD_PARALLEL", "2"))


def tank_and_gain(swing, buffer, admittance_off, admittance_on):
    """The tank after calibration (detector off) and during the climb (on), and the detector's gain at the best code."""
    after, during = blocks.large_signal_tanks(swing.result(), buffer.result(), admittance_off.result(),
                                              admittance_on.result())
    best_code, _ = measure.best_of(after["amplitudes"])
    return after, during, blocks.detector_gain(during["phasors"][best_code])


def in_blocks(function, phasors):
    return np.concatenate([function(phasors[start:start + CHUNK]) for start in range(0, len(phasors), CHUNK)])


def toleranced_tanks(after, during, gain, draws, seed):
    """Amplitudes and envelopes, [draw, code], with the coil and the PA input's capacitance drawn per calibration."""
    parts = offchip()
    rng = np.random.default_rng(seed)
    coil_scale = 1.0 + rng.uniform(-COIL_TOLERANCE, COIL_TOLERANCE, draws)
    pa_scale = 1.0 + rng.uniform(-PA_TOLERANCE, PA_TOLERANCE, draws)
    frequencies = blocks.CARRIER * np.arange(1, blocks.HARMONICS + 1)
    current = model.buffer_current(after["swing"], after["drives"], after["currents"])
    tanks = []
    for tank in (after, during):
        admittance = model.retuned(tank["admittance"], frequencies, parts["tank_coil.l1"], parts["tank_coil.r1"],
                                   parts["pa_input.c1"], coil_scale, pa_scale)
        tanks.append(model.tank_voltage(current, 1.0 / admittance))
    amplitudes = in_blocks(model.amplitude, tanks[0])
    envelopes = in_blocks(lambda phasors: model.envelope(phasors, gain), tanks[1])
    return amplitudes, envelopes


def referred_compare_noise(compare_noise, gains):
    """The compare's noise at the comparator's gates, referred to the holds through the lowest
    swapped gain of the samples, since the swapped compare sees the least of the difference."""
    lowest = min(gains)
    if not 0 < lowest <= 1.2:
        raise ValueError(f"a swapped gain of {lowest}")
    return compare_noise / lowest, lowest


def within(losses):
    """Share of calibrations within the loss limit, in %, with its binomial interval."""
    count = int(np.count_nonzero(losses <= LOSS_LIMIT))
    low, high = confidence.binomial_interval(count, losses.size, INTERVAL)
    return 100.0 * count / losses.size, 100.0 * low, 100.0 * high


def main():
    header, netlist, work = blocks.signoff_files()
    cells = blocks.netlist_with_cells(netlist, [decision_stats.OFFSET_DECK, decision_stats.NOISE_DECK])

    # The block runs are independent, one ngspice thread each.
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        offset_runs = [pool.submit(decision_stats.offset_figures, header, cells, work, seed) for seed in OFFSET_SEEDS]
        swing = pool.submit(blocks.oscillator_swing)
        buffer = pool.submit(lambda: blocks.buffer_currents(swing.result()))
        admittance_off = pool.submit(blocks.tank_admittances, False)
        admittance_on = pool.submit(blocks.tank_admittances, True)
        noise_run = pool.submit(decision_stats.noise, header, cells, work)
        tank = pool.submit(tank_and_gain, swing, buffer, admittance_off, admittance_on)
        measured = [run.result() for run in offset_runs]
        noise = noise_run.result()
        after, during, gain = tank.result()

    # tank: amplitudes after calibration (detector off), envelopes during the climb (on)
    amplitudes = after["amplitudes"]
    best_code, best = measure.best_of(amplitudes)
    envelopes = model.envelope(during["phasors"], gain)
    envelope_code, _ = measure.best_of(envelopes)

    # Decision errors at the holds, in volts. The offset bench gives thresholds in hold A minus
    # hold B: its straight threshold is the residual plus the comparator's own offset. Each
    # mean's magnitude and each sigma is taken at its one-sided upper confidence bound.
    samples = {
        "offset": np.asarray([values["offset_mv"] - values["residual_mv"] for values in measured]) * 1e-3,
        "residual": np.asarray([values["residual_mv"] for values in measured]) * 1e-3,
        "bias": np.asarray([values["present_bias_mv"] for values in measured]) * 1e-3,
    }
    errors = {}
    for name, values in samples.items():
        errors[f"{name}_mean"], errors[f"{name}_sigma"] = confidence.spread(values, CONFIDENCE)
    # each held sample carries half the detector's two-sample variance and one hold's kT/C
    errors["hold_noise"] = 1e-3 * float(np.hypot(noise["detector_mv"] / np.sqrt(2), noise["one_hold_mv"]))
    gains = [values["swapped_gain"] for values in measured]
    compare_noise, swapped_gain = referred_compare_noise(noise["compare_mv"], gains)
    errors["compare_noise"] = 1e-3 * compare_noise

    losses, codes = model.calibration_losses(amplitudes, envelopes, DRAWS, SEED, **errors)
    share, low, high = within(losses)

    # the same decision errors on tanks whose coil and PA input vary by their tolerances
    spread_amplitudes, spread_envelopes = toleranced_tanks(after, during, gain, DRAWS, PARTS_SEED)
    spread_losses, spread_codes = model.calibration_losses(spread_amplitudes, spread_envelopes, DRAWS, SEED, **errors)
    spread_share, spread_low, spread_high = within(spread_losses)
    exact_codes = np.array([model.climb(row, model.Exact())[0] for row in spread_envelopes])
    exact_losses = 1.0 - spread_amplitudes[np.arange(DRAWS), exact_codes] / spread_amplitudes.max(axis=1)

    (work / "model.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "amplitudes_mv": (amplitudes * 1e3).round(3).tolist(),
        "envelopes_mv": (envelopes * 1e3).round(3).tolist(),
        "detector_gain": gain,
        "detuning": after["detuning"].round(4).tolist(),
        **{name: value * 1e3 for name, value in errors.items()},
        "swapped_gain": swapped_gain,
        "offset_seeds": list(OFFSET_SEEDS),
        "codes": np.bincount(codes, minlength=model.CODES).tolist(),
        "tolerance_codes": np.bincount(spread_codes, minlength=model.CODES).tolist(),
    }, indent=1))

    for code in range(model.CODES):
        print(f"model_amp_c{code}_mv = {amplitudes[code] * 1e3:.2f}")
    print(f"osc_swing_mv = {swing.result() * 1e3:.2f}")
    print(f"model_best_code = {best_code}")
    print(f"model_env_best_code = {envelope_code}")
    print(f"detector_gain = {gain:.4f}")
    print(f"offset_samples = {len(measured)}")
    print(f"offset_cpu_s = {np.mean([values['cpu_s'] for values in measured]):.1f}")
    for name, values in samples.items():
        print(f"{name}_sample_mean_mv = {values.mean() * 1e3:.4f}")
        print(f"{name}_sample_sigma_mv = {values.std(ddof=1) * 1e3:.4f}")
    print(f"swapped_gain = {swapped_gain:.4f}")
    for name, value in errors.items():
        print(f"{name}_mv = {value * 1e3:.4f}")
    print(f"draws = {DRAWS}")
    print(f"mean_loss_pct = {losses.mean() * 100:.3f}")
    print(f"worst_loss_pct = {losses.max() * 100:.3f}")
    print(f"within_3pct_pct = {share:.2f}")
    print(f"within_3pct_low_pct = {low:.2f}")
    print(f"within_3pct_high_pct = {high:.2f}")
    print(f"tolerance_exact_within_3pct_pct = {100.0 * np.mean(exact_losses <= LOSS_LIMIT):.2f}")
    print(f"tolerance_worst_loss_pct = {spread_losses.max() * 100:.3f}")
    print(f"tolerance_within_3pct_pct = {spread_share:.2f}")
    print(f"tolerance_within_3pct_low_pct = {spread_low:.2f}")
    print(f"tolerance_within_3pct_high_pct = {spread_high:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError) as error:
        sys.exit(f"cal_yield: {error}")
