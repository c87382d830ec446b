"""Known answers for measure.threshold and the header rewrite of benches/decision_stats.py."""
import sys
from pathlib import Path

import numpy as np
import pytest

from latos import measure

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import decision_stats  # noqa: E402


def test_threshold_lies_between_the_last_low_and_the_first_high():
    levels = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    assert measure.threshold(levels, [0, 0, 0, 1, 1]) == (pytest.approx(0.5e-3), 0)


def test_threshold_does_not_depend_on_the_order_of_the_trials():
    levels = np.array([0.0, -4.0, -2.0, -1.0, -0.5, -0.25, -0.125, -0.0625])
    high = levels > -0.2
    forward = measure.threshold(levels, high)
    backward = measure.threshold(levels[::-1], high[::-1])
    assert forward == backward == (pytest.approx(-0.1875), 0)


def test_threshold_of_a_successive_approximation():
    # the search of offset.sp: start at 0, move by 4, 2, 1 ... against each decision
    true, level, levels, high = 1.3, 0.0, [], []
    for step in [4, 2, 1, 0.5, 0.25, 0.125, 0.0625, 0.03125]:
        levels.append(level)
        high.append(level > true)
        level += -step if level > true else step
    centre, wrong = measure.threshold(levels, high)
    assert wrong == 0
    assert abs(centre - true) <= 0.03125


def test_threshold_places_a_lone_wrong_decision_by_its_neighbours():
    centre, wrong = measure.threshold([1, 2, 3, 4, 5], [0, 1, 0, 1, 1])
    assert wrong == 1
    assert centre == pytest.approx(2.5)


def test_threshold_fails_beyond_the_levels():
    with pytest.raises(measure.MeasureError):
        measure.threshold([1, 2, 3], [1, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.threshold([1, 2, 3], [0, 0, 0])
    with pytest.raises(measure.MeasureError):
        measure.threshold([1, 2], [0, 1, 1])


HEADER = """* slow_cold
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1 method=trap
.temp 0
.param vdd=1.08"""


def test_mismatch_header_takes_the_mismatch_sections_and_the_seed():
    text = decision_stats.mismatch_header(HEADER, 7)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/cornerRES.lib res_wcs_mismatch" in text
    assert ".lib /kit/cornerCAP.lib cap_wcs_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_ss\n" in text
    assert ".option seed=7 method=trap" in text
    assert decision_stats.mismatch_header(text, 7) == text


def test_mismatch_header_refuses_what_it_cannot_draw():
    with pytest.raises(decision_stats.DecisionStatsError):
        decision_stats.mismatch_header(HEADER, 0)
    with pytest.raises(decision_stats.DecisionStatsError):
        decision_stats.mismatch_header("* no kit\n.temp 27", 3)


# swapped gain of the offset bench and its use in cal_yield

import offset_post  # noqa: E402
import cal_yield  # noqa: E402


def offset_wave(gain, held_of_step, intercept_a=0.2e-3, intercept_b=-0.1e-3):
    """A raw file's columns with each step's held difference from HELD and the swapped gates' from SEEN_SWAPPED."""
    time = np.arange(0.0, offset_post.FIRST_START + offset_post.STEPS * offset_post.STEP_TIME, 0.5e-9)
    held = np.zeros_like(time)
    seen = np.zeros_like(time)
    for step in range(offset_post.STEPS):
        start = offset_post.FIRST_START + step * offset_post.STEP_TIME
        inside = (time >= start) & (time < start + offset_post.STEP_TIME)
        intercept = intercept_a if offset_post.SEARCHES[step % 4][1] == "a" else intercept_b
        held[inside] = held_of_step(step)
        seen[inside] = gain * held_of_step(step) + intercept
    return {"time": time, "v(holda)": 0.6 + held, "v(holdb)": np.full_like(time, 0.6),
            "v(xcmp.inn)": 0.6 + seen, "v(xcmp.inp)": np.full_like(time, 0.6)}


def test_swapped_gain_is_the_slope_whatever_each_order_leaves():
    wave = offset_wave(0.917, lambda step: 4e-3 * np.cos(1.7 * step))
    assert offset_post.swapped_gain(wave) == pytest.approx(0.917, abs=1e-6)


def test_swapped_gain_tells_half_from_whole():
    wave = offset_wave(0.45, lambda step: 4e-3 * np.cos(1.7 * step))
    assert offset_post.swapped_gain(wave) == pytest.approx(0.45, abs=1e-6)


def test_swapped_gain_needs_a_spread_of_differences():
    with pytest.raises(measure.MeasureError):
        offset_post.swapped_gain(offset_wave(0.9, lambda step: 1e-3 + 1e-4 * (step % 2)))


def test_compare_noise_is_referred_through_the_lowest_gain_in_either_order():
    assert cal_yield.referred_compare_noise(0.46, [0.92, 0.90, 0.95]) == (pytest.approx(0.46 / 0.90), 0.90)
    assert cal_yield.referred_compare_noise(0.46, [0.95, 0.90, 0.92]) == (pytest.approx(0.46 / 0.90), 0.90)


def test_compare_noise_refuses_a_gain_that_is_no_gain():
    with pytest.raises(ValueError):
        cal_yield.referred_compare_noise(0.46, [0.9, 0.0])


# the waveform that holds the tank in model_blocks' large-signal run

import model_blocks  # noqa: E402


def pwl_value(line, at):
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    times, values = numbers[0::2], numbers[1::2]
    return float(np.interp(at, times, values))


def test_waveform_source_holds_each_code_in_its_own_window():
    phasors = np.array([[0.3 + 0.01 * code + 0.1j, -0.02j, 0.001] for code in range(16)])
    lines = model_blocks.waveform_source(phasors, 50e-9, 30e-9)
    real = next(line for line in lines if line.startswith("Vre0 "))
    imaginary = next(line for line in lines if line.startswith("Vim1 "))
    for code in (0, 7, 8, 15):
        middle = 50e-9 + code * 30e-9 + 15e-9 if code else 20e-9
        assert pwl_value(real, middle) == pytest.approx(0.3 + 0.01 * code)
        assert pwl_value(imaginary, middle) == pytest.approx(-0.02)
    assert lines[-1].startswith("Bwave wave 0 V = v(vdd) + v(re0) * cos(")
