#!/usr/bin/env python3
"""Figures of the offset bench from its raw file: straight and swapped thresholds of the decision."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from latos import measure, rawfile  # noqa: E402

# timing of benches/offset.sp
FIRST_START = 140e-9
STEP_TIME = 100e-9
STEPS = 32
FIRST_A_SAMPLE = 119e-9      # A's precharge sample ends at 120 ns
SAMPLED = 39e-9              # the present hold stops tracking at 40 ns into its step
HELD = 49.5e-9
FIRST_DECISION = 79.5e-9
SEEN_SWAPPED = 89.5e-9
SECOND_DECISION = 99.5e-9
# the step's search, in turn: (compare, present hold)
SEARCHES = [("straight", "b"), ("straight", "a"), ("swapped", "b"), ("swapped", "a")]

NODES = ["time", "v(envs)", "v(holda)", "v(holdb)", "v(xcmp.inp)", "v(xcmp.inn)", "v(dec)", "v(vdd)"]


def trials(wave):
    """Every step's difference d = A - B as sampled, the held difference, and whether the step's
    compare found A the higher, grouped by search: {(compare, present): (d, held, a_higher)}."""
    time = wave["time"]
    envs = wave["v(envs)"]
    held_wave = wave["v(holda)"] - wave["v(holdb)"]
    half = 0.5 * float(np.median(wave["v(vdd)"]))
    found = {search: [] for search in SEARCHES}
    a_sample = b_sample = measure.value_at(time, envs, FIRST_A_SAMPLE)
    for step in range(STEPS):
        start = FIRST_START + step * STEP_TIME
        compare, present = SEARCHES[step % 4]
        level = measure.value_at(time, envs, start + SAMPLED)
        if present == "a":
            a_sample = level
        else:
            b_sample = level
        if compare == "straight":
            a_higher = measure.value_at(time, wave["v(dec)"], start + FIRST_DECISION) > half
        else:
            a_higher = measure.value_at(time, wave["v(dec)"], start + SECOND_DECISION) < half
        held = measure.value_at(time, held_wave, start + HELD)
        found[(compare, present)].append((a_sample - b_sample, held, a_higher))
    return {search: tuple(np.array(column) for column in zip(*rows)) for search, rows in found.items()}


def swapped_gain(wave):
    """Difference seen through the swapped crossbar over the difference held, fitted over every step.

    Each step's gates are read while the swapped crossbar is closed, and the held difference
    before the compares. The fit gives each order its own intercept (what the crossbar's charge
    leaves on the gates), so only the slope is the gain.
    """
    time = wave["time"]
    held_wave = wave["v(holda)"] - wave["v(holdb)"]
    seen_wave = wave["v(xcmp.inn)"] - wave["v(xcmp.inp)"]
    rows, seen = [], []
    for step in range(STEPS):
        start = FIRST_START + step * STEP_TIME
        a_present = SEARCHES[step % 4][1] == "a"
        rows.append([measure.value_at(time, held_wave, start + HELD), float(a_present), float(not a_present)])
        seen.append(measure.value_at(time, seen_wave, start + SEEN_SWAPPED))
    rows = np.asarray(rows)
    if np.ptp(rows[:, 0]) < 2e-3:
        raise measure.MeasureError("the held differences span too little for a gain")
    solution, *_ = np.linalg.lstsq(rows, np.asarray(seen), rcond=None)
    return float(solution[0])


def figures(folder):
    """The bench's figures, in mV, from offset.raw in the folder, as {name: value}.

    Thresholds are in d = A - B at the holds' input. offset_mv is the straight compare's, averaged
    over the two orders; residual_mv the centre of the dead band between straight and swapped,
    averaged over the orders; present_bias_mv how much the present sample must exceed the previous
    one beyond that (half the difference between the orders, the sign taken as present - previous);
    dead_band_mv the band's half-width.
    """
    wave = rawfile.read(Path(folder) / "offset.raw")
    missing = [name for name in NODES if name not in wave]
    if missing:
        raise measure.MeasureError(f"{', '.join(missing)} missing from the raw file")
    found = trials(wave)
    level, wrong, held = {}, 0, {}
    for search, (d, held_d, a_higher) in found.items():
        level[search], out = measure.threshold(d, a_higher)
        wrong += out
        held[search], _ = measure.threshold(held_d, a_higher)
    offset = 0.5 * (level[("straight", "a")] + level[("straight", "b")])
    swapped = 0.5 * (level[("swapped", "a")] + level[("swapped", "b")])
    bias = 0.25 * (level[("straight", "a")] - level[("straight", "b")]
                   + level[("swapped", "a")] - level[("swapped", "b")])
    values = {
        "offset_mv": offset,
        "residual_mv": 0.5 * (offset + swapped),
        "dead_band_mv": 0.5 * abs(offset - swapped),
        "present_bias_mv": bias,
        "comparator_offset_mv": 0.5 * (held[("straight", "a")] + held[("straight", "b")]),
    }
    values = {name: 1e3 * value for name, value in values.items()}
    for (compare, present), value in level.items():
        values[f"{compare}_{present}_mv"] = 1e3 * value
    values["swapped_gain"] = swapped_gain(wave)
    values["out_of_order"] = wrong
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = figures(folder)
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, measure.MeasureError) as error:
        raise SystemExit(f"offset: {error}")
