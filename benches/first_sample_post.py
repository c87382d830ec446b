#!/usr/bin/env python3
"""Figures of the first_sample bench from its raw file."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from latos import measure, rawfile  # noqa: E402

# A is read this long after its hold, once straight has fallen and before the first compare
READ_DELAY = 30e-9

STARTS = {"vss": "xlow", "vdd": "xhigh"}
REFERENCE = "xref"
CONTROL = "v(tracka_src)"


def nodes():
    names = ["time", CONTROL]
    for copy in list(STARTS.values()) + [REFERENCE]:
        names += [f"v({copy}.holda)", f"v({copy}.holdb)"]
    return names


def timing(wave):
    """Times at which A starts to track and holds, from the deck's own control source."""
    time, control = wave["time"], wave[CONTROL]
    half = 0.5 * (control.max() + control.min())
    if control.max() - control.min() < 0.5:
        raise measure.MeasureError("track A never switches")
    track = measure.first_crossing(time, control, half, rising=True)
    hold = measure.first_crossing(time, control, half, rising=False, after=track)
    return track, hold


def worst(errors):
    """Name and value of the error largest in size; the first one wins a tie."""
    if not errors:
        raise measure.MeasureError("no errors to pick from")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


def first_sample_errors(wave):
    """Error of hold A's first sample against the reference's settled one, for each start, in volts."""
    missing = [name for name in nodes() if name not in wave]
    if missing:
        raise measure.MeasureError(f"{', '.join(missing)} missing from the raw file")
    time = wave["time"]
    _, hold = timing(wave)
    read = hold + READ_DELAY
    settled = measure.value_at(time, wave[f"v({REFERENCE}.holda)"], read)
    errors = {}
    for start, copy in STARTS.items():
        errors[start] = measure.value_at(time, wave[f"v({copy}.holda)"], read) - settled
    return settled, errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = rawfile.read(folder / "first_sample.raw")
    settled, errors = first_sample_errors(wave)
    time = wave["time"]
    track, _ = timing(wave)

    # the holds just before they first track, which a shorter wait must leave unchanged
    for start, copy in STARTS.items():
        before = measure.value_at(time, wave[f"v({copy}.holda)"], track)
        print(f"wait_end_{start}_v = {before:.4f}")
    print(f"settled_v = {settled:.5f}")
    for start, error in errors.items():
        print(f"error_{start}_mv = {error * 1e3:+.4f}")

    name, error = worst(errors)
    print(f"worst start: {name}")
    print(f"error_mv = {abs(error) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (rawfile.RawFileError, measure.MeasureError) as error:
        raise SystemExit(f"first_sample: {error}")
