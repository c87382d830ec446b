import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bank_step  # noqa: E402
from tests import raw_writer  # noqa: E402

OMEGA = bank_step.OMEGA
INDUCTANCE = 5e-9


def tank(steps_ff, conductance=2e-3, fixed_ff=600.0):
    """Admittance of a tank whose bank adds the given steps, one per code."""
    capacitance = (fixed_ff + np.concatenate([[0.0], np.cumsum(steps_ff)])) * 1e-15
    return conductance + 1j * (OMEGA * capacitance - 1 / (OMEGA * INDUCTANCE))


def test_steps_have_a_known_answer():
    steps_ff = [27.0] * 15
    steps_ff[10] = 19.5
    x, capacitance, resonance, conductance = bank_step.steps(tank(steps_ff))
    assert capacitance * 1e15 == pytest.approx(steps_ff, rel=1e-9)
    assert x[10] == pytest.approx(OMEGA * 19.5e-15 / 2e-3, rel=1e-9)
    assert conductance == pytest.approx(2e-3)
    # B crosses zero where the bank brings the tank to 1 / (omega^2 L)
    crossing = (1 / (OMEGA ** 2 * INDUCTANCE) - 600e-15) / 27e-15
    assert resonance == pytest.approx(crossing, abs=0.01)


@pytest.mark.parametrize("smallest", [2, 12])
def test_smallest_step_found_wherever_it_is(smallest):
    steps_ff = np.linspace(30.0, 24.0, 15) if smallest == 12 else np.linspace(24.0, 30.0, 15)
    steps_ff[smallest] = 18.0
    x, capacitance, _, _ = bank_step.steps(tank(steps_ff))
    assert int(np.argmin(x)) == smallest
    assert capacitance.min() == pytest.approx(18e-15)


def test_conductance_taken_at_resonance():
    admittance = tank([27.0] * 15)
    admittance = admittance.imag * 1j + np.linspace(1e-3, 4e-3, 16)
    _, _, resonance, conductance = bank_step.steps(admittance)
    assert conductance == pytest.approx(1e-3 + resonance * 0.2e-3, rel=1e-9)


def test_missing_code_fails(tmp_path):
    for code in range(bank_step.CODES - 1):
        raw_writer.write_complex(tmp_path / f"bank_code{code}.raw",
                                 {"frequency": [bank_step.FREQUENCY], "v(tank)": [300 + 20j]})
    with pytest.raises(Exception, match="no such raw file"):
        bank_step.admittances(tmp_path)


def test_wrong_frequency_fails(tmp_path):
    for code in range(bank_step.CODES):
        raw_writer.write_complex(tmp_path / f"bank_code{code}.raw",
                                 {"frequency": [2.0e9], "v(tank)": [300 + 20j]})
    with pytest.raises(SystemExit, match="not simulated"):
        bank_step.admittances(tmp_path)
