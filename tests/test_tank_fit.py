import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))
import gen_tank_model  # noqa: E402


@pytest.mark.parametrize("peak_code, detune", [(7.13, 0.222), (6.2, 0.258), (8.26, 0.188), (2.9, 0.3)])
def test_fit_recovers_a_known_resonance(peak_code, detune):
    values = gen_tank_model.lorentz(np.arange(16), peak_code, detune, 390.0)
    fitted_code, fitted_detune, peak = gen_tank_model.fit_tank(values)
    assert fitted_code == pytest.approx(peak_code, abs=0.011)
    assert fitted_detune == pytest.approx(detune, abs=0.003)
    assert peak == pytest.approx(390.0, rel=2e-3)


def test_fit_reads_the_curve_in_either_direction():
    values = gen_tank_model.lorentz(np.arange(16), 7.4, 0.22, 300.0)
    code, detune, _ = gen_tank_model.fit_tank(values[::-1])
    assert code == pytest.approx(15 - 7.4, abs=0.011)
    assert detune == pytest.approx(0.22, abs=0.003)
