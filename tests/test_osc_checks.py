import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import osc_loop  # noqa: E402
import ringdown_q  # noqa: E402
from latos.spice import SpiceError  # noqa: E402

PARTS = {"fbar.rx": 1.15, "fbar.lx": 77.2e-9, "fbar.cx": 55.1e-15, "fbar.cp": 1.23e-12, "bondwire.l1": 0.3e-9,
         "tank_coil.l1": 5e-9, "tank_coil.r1": 7.79, "pa_input.c1": 0.4e-12, "pa_input.r1": 2e3}


def ringing(quality, frequency=2.44e9, step=10e-12, span=300e-9, jitter=0.0):
    rng = np.random.default_rng(7)
    time = np.arange(0, span, step) + jitter * step * rng.random(int(round(span / step)))
    time.sort()
    rate = 2 * np.pi * frequency / (2 * quality)
    return time, 8e-4 * np.exp(-rate * time) * np.sin(2 * np.pi * frequency * time)


@pytest.mark.parametrize("quality", [1029.0, 400.0])
def test_ringdown_recovers_a_known_q(quality):
    frequency, rate = ringdown_q.decay(*ringing(quality))
    assert frequency == pytest.approx(2.44e9, rel=1e-4)
    assert np.pi * frequency / rate == pytest.approx(quality, rel=5e-3)


def test_ringdown_on_uneven_steps():
    frequency, rate = ringdown_q.decay(*ringing(1029.0, jitter=0.4))
    assert np.pi * frequency / rate == pytest.approx(1029.0, rel=1e-2)


def test_ringdown_sees_growth_as_negative_decay():
    time, current = ringing(1029.0)
    _, rate = ringdown_q.decay(time, current[::-1].copy())
    assert rate < 0


def test_ringdown_without_ringing_fails():
    time = np.arange(0, 300e-9, 10e-12)
    with pytest.raises(SystemExit):
        ringdown_q.decay(time, 1e-3 * np.exp(-time / 50e-9))


def test_ringdown_fails_when_ngspice_writes_nothing(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 0, "", ""))
    with pytest.raises(SpiceError):
        ringdown_q.ring()


def test_ringdown_without_signoff_files_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SpiceError, match="SIGNOFF_HEADER"):
        ringdown_q.ring()


def test_offchip_values_are_read_from_the_models():
    assert osc_loop.offchip() == pytest.approx(PARTS)


@pytest.mark.parametrize("text, value", [("1.15", 1.15), ("77.2n", 77.2e-9), ("1.23p", 1.23e-12), ("3meg", 3e6), ("2k", 2e3)])
def test_spice_numbers(text, value):
    assert osc_loop.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(ValueError):
        osc_loop.spice_number("abc")


def lumped(gm, c1=1.0e-12, c2=0.7e-12, cgd=0.12e-12, gds=0.7e-3, pad=3.8, cpad=80e-15, feedback=56e3):
    """Conductance and capacitance matrices of a lumped chip at xi, xo, gate, osc."""
    g, c = np.zeros((4, 4)), np.zeros((4, 4))

    def branch(matrix, a, b, value):
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value

    branch(g, 0, 2, 1 / pad)
    branch(g, 1, 3, 1 / pad)
    branch(c, 2, 3, cgd)
    branch(g, 2, 3, 1 / feedback)
    g[3, 3] += gds
    g[3, 2] += gm
    c[0, 0] += cpad
    c[1, 1] += cpad
    c[2, 2] += c1
    c[3, 3] += c2
    return g, c


def direct_poles(g, c):
    """Poles of the lumped chip closed by bondwires and the BVD model, by a full eigenvalue solution."""
    ra, rb, m1, m2 = 4, 5, 6, 7
    inductors = [(0, ra, PARTS["bondwire.l1"]), (rb, 1, PARTS["bondwire.l1"]), (m1, m2, PARTS["fbar.lx"])]
    size = 8 + len(inductors)
    big_g, big_c = np.zeros((size, size)), np.zeros((size, size))
    big_g[:4, :4], big_c[:4, :4] = g, c

    def branch(matrix, a, b, value):
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value

    branch(big_g, ra, m1, 1 / PARTS["fbar.rx"])
    branch(big_c, m2, rb, PARTS["fbar.cx"])
    branch(big_c, ra, rb, PARTS["fbar.cp"])
    for index, (a, b, value) in enumerate(inductors):
        row = 8 + index
        big_g[a, row] += 1
        big_g[b, row] -= 1
        big_g[row, a] += 1
        big_g[row, b] -= 1
        big_c[row, row] -= value
    inverse = np.linalg.eigvals(np.linalg.solve(big_g, big_c))
    poles = -1 / inverse[np.abs(inverse) > 1e-20]
    return poles[poles.imag > 0]


def network_for(g, c):
    frequency = np.arange(1e9, 31e9 + 1, 10e6)
    matrix = g[None] + 2j * np.pi * frequency[:, None, None] * c[None]
    return osc_loop.Network(frequency, matrix, PARTS)


@pytest.mark.parametrize("gm", [14e-3, 4e-3])
def test_poles_match_a_full_eigenvalue_solution(gm):
    g, c = lumped(gm)
    network = network_for(g, c)
    truth = direct_poles(g, c)
    resonator = network.pole(2j * np.pi * 2.48e9)
    expected = truth[np.argmin(abs(truth - resonator))]
    assert resonator.imag == pytest.approx(expected.imag, rel=1e-6)
    assert resonator.real == pytest.approx(expected.real, rel=1e-3)
    bondwire = truth[(truth.imag > 2 * np.pi * 5e9) & (truth.imag < 2 * np.pi * 20e9)]
    found = network.pole(bondwire[0])
    assert found.real == pytest.approx(bondwire[0].real, rel=2e-2)


def test_resonator_grows_only_above_critical_gm():
    high = network_for(*lumped(14e-3)).pole(2j * np.pi * 2.48e9)
    low = network_for(*lumped(2e-3)).pole(2j * np.pi * 2.48e9)
    assert high.real > 0 > low.real


def test_admittances_fail_when_ngspice_writes_nothing(monkeypatch, tmp_path):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.setenv(name, str(tmp_path / f"{name.lower()}.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 0, "", ""))
    with pytest.raises(SpiceError):
        osc_loop.admittances(8)


def test_admittances_without_signoff_files_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SpiceError, match="SIGNOFF_NETLIST"):
        osc_loop.admittances(8)
