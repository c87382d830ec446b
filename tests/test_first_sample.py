import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from latos import measure, rawfile
from tests import raw_writer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import first_sample_post  # noqa: E402

TRACK = 200e-9
HOLD = 280e-9


def wave(low=0.6, high=0.6, settled=0.6, hold=HOLD):
    """A's level held from its hold on, for each copy, with the control of the deck."""
    time = np.linspace(0, 400e-9, 4001)
    control = np.where((time > TRACK) & (time < hold), 1.2, 0.0)
    columns = {"time": time, "v(tracka_src)": control}
    for copy, level in (("xlow", low), ("xhigh", high), ("xref", settled)):
        # before the hold the copy drifts, so the figure must come from after it
        held = np.where(time < hold, level + 0.2, level)
        columns[f"v({copy}.holda)"] = held
        columns[f"v({copy}.holdb)"] = np.full_like(time, level + 0.05)
    return columns


def test_errors_against_the_settled_sample():
    settled, errors = first_sample_post.first_sample_errors(wave(low=0.6004, high=0.5991, settled=0.6))
    assert settled == pytest.approx(0.6)
    assert errors["vss"] == pytest.approx(0.4e-3, abs=1e-9)
    assert errors["vdd"] == pytest.approx(-0.9e-3, abs=1e-9)


def test_read_follows_the_hold_edge():
    # with A held 40 ns later, the drift before the hold must not reach the figure
    _, errors = first_sample_post.first_sample_errors(wave(low=0.61, settled=0.6, hold=HOLD + 40e-9))
    assert errors["vss"] == pytest.approx(10e-3, abs=1e-9)


@pytest.mark.parametrize("errors, name", [({"vss": 0.2e-3, "vdd": -3e-3}, "vdd"),
                                          ({"vss": -3e-3, "vdd": 0.2e-3}, "vss"),
                                          ({"vss": 2e-3, "vdd": 1e-3}, "vss"),
                                          ({"vss": 1e-3, "vdd": 2e-3}, "vdd")])
def test_worst_start_is_the_largest_in_size(errors, name):
    assert first_sample_post.worst(errors)[0] == name


def test_a_missing_copy_fails():
    columns = wave()
    del columns["v(xhigh.holda)"]
    with pytest.raises(measure.MeasureError):
        first_sample_post.first_sample_errors(columns)


def test_a_control_that_never_switches_fails():
    columns = wave()
    columns["v(tracka_src)"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        first_sample_post.first_sample_errors(columns)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/first_sample_post.py")], env=environment,
                          capture_output=True, text=True)


def test_post_prints_the_worse_start(tmp_path):
    raw_writer.write(tmp_path / "first_sample.raw", wave(low=0.6002, high=0.6031, settled=0.6))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "error_mv = 3.1000" in result.stdout
    assert "error_vss_mv = +0.2000" in result.stdout


def test_post_fails_on_a_truncated_raw_file(tmp_path):
    path = tmp_path / "first_sample.raw"
    raw_writer.write(path, wave())
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 1000])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "first_sample" in result.stderr
