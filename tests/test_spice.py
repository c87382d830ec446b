import subprocess

import pytest

from latos import spice


def fake_ngspice(monkeypatch, log, code=0, writes=()):
    def run(command, cwd, **_):
        for name in writes:
            (cwd / name).write_text("1 2\n")
        return subprocess.CompletedProcess(command, code, log, "")
    monkeypatch.setattr(subprocess, "run", run)


def test_a_clean_run_returns_its_log_and_keeps_it(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "No. of Data Rows : 12\n", writes=["out.txt"])
    assert "Data Rows" in spice.run(tmp_path, "deck.sp", "* deck\n.end\n", ["out.txt"])
    assert (tmp_path / "deck.log").exists() and (tmp_path / "deck.sp").exists()


@pytest.mark.parametrize("log", ["Error: unknown subckt: xyz\n", "doAnalyses: Timestep too small; time = 1e-9\n",
                                 "run simulation(s) aborted\n", "   ERROR in line 3\n"])
def test_an_error_line_fails_the_run(monkeypatch, tmp_path, log):
    fake_ngspice(monkeypatch, log, writes=["out.txt"])
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "deck.sp", "* deck\n.end\n", ["out.txt"])


def test_a_missing_output_fails_even_a_quiet_run(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "")
    with pytest.raises(spice.SpiceError, match="out.txt"):
        spice.run(tmp_path, "deck.sp", "* deck\n.end\n", ["out.txt"])


def test_a_stale_output_does_not_pass_for_a_new_one(monkeypatch, tmp_path):
    (tmp_path / "out.txt").write_text("old\n")
    fake_ngspice(monkeypatch, "")
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "deck.sp", "* deck\n.end\n", ["out.txt"])


def test_an_exit_code_fails_the_run(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "", code=1)
    with pytest.raises(spice.SpiceError, match="exit code 1"):
        spice.run(tmp_path, "deck.sp", "* deck\n.end\n")


def test_a_parameter_line_that_reads_error_is_not_an_error(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Error = 3.2e-3\n")
    spice.run(tmp_path, "deck.sp", "* deck\n.end\n")


def test_outside_signoff_the_files_are_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SpiceError, match="SIGNOFF_DIR"):
        spice.signoff_files()
