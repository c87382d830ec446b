import numpy as np
import pytest

from latos import measure

CARRIER = 2.479e9


def sine(amplitude=0.3, frequency=CARRIER, offset=1.2, points_per_cycle=40, cycles=200):
    time = np.arange(points_per_cycle * cycles) / (points_per_cycle * frequency)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time)


def test_peak_amplitude_of_a_known_sine():
    time, signal = sine(amplitude=0.3)
    assert measure.peak_amplitude(time, signal, 10e-9, 50e-9) == pytest.approx(0.3, rel=5e-3)


def test_peak_amplitude_is_half_the_swing_not_the_swing():
    time, signal = sine(amplitude=0.25)
    value = measure.peak_amplitude(time, signal, 10e-9, 50e-9)
    assert 0.24 < value < 0.26


def test_peak_amplitude_reads_only_its_window():
    time, signal = sine(amplitude=0.1)
    signal = np.where(time > 60e-9, 1.2 + 2 * (signal - 1.2), signal)
    assert measure.peak_amplitude(time, signal, 10e-9, 50e-9) == pytest.approx(0.1, rel=5e-3)
    assert measure.peak_amplitude(time, signal, 62e-9, 78e-9) == pytest.approx(0.2, rel=5e-3)


def test_tone_frequency_of_a_known_sine():
    time, signal = sine(frequency=2.4791e9)
    assert measure.tone_frequency(time, signal, 5e-9, 75e-9) == pytest.approx(2.4791e9, rel=1e-5)


def test_tone_frequency_tells_a_factor_of_two():
    time, signal = sine(frequency=CARRIER / 2, points_per_cycle=80)
    assert measure.tone_frequency(time, signal, 5e-9, 75e-9) == pytest.approx(CARRIER / 2, rel=1e-5)


def test_tone_frequency_ignores_a_small_harmonic():
    time, signal = sine(amplitude=0.3)
    signal = signal + 0.05 * np.sin(2 * np.pi * 3 * CARRIER * time)
    assert measure.tone_frequency(time, signal, 5e-9, 75e-9) == pytest.approx(CARRIER, rel=1e-4)


def test_crossings_keep_their_direction():
    time = np.linspace(0, 4, 401)
    signal = np.where(time < 1, 0.0, np.where(time < 3, 1.0, 0.0))
    assert measure.first_crossing(time, signal, 0.5, rising=True) == pytest.approx(1.0, abs=0.011)
    assert measure.first_crossing(time, signal, 0.5, rising=False) == pytest.approx(3.0, abs=0.011)


def test_first_crossing_after_a_time():
    time = np.linspace(0, 10, 1001)
    signal = np.sin(2 * np.pi * time)
    assert measure.first_crossing(time, signal, 0.0, rising=True, after=3.5) == pytest.approx(4.0, abs=1e-3)


def test_no_crossing_fails():
    time = np.linspace(0, 1, 100)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, np.zeros_like(time), 0.5)


def test_too_short_a_window_fails():
    time, signal = sine()
    with pytest.raises(measure.MeasureError):
        measure.peak_amplitude(time, signal, 1e-9, 1.0001e-9)
    with pytest.raises(measure.MeasureError):
        measure.peak_amplitude(time, signal, 5e-9, 4e-9)


def test_mismatched_lengths_fail():
    with pytest.raises(measure.MeasureError):
        measure.window([0, 1, 2], [0, 1], 0, 2)


@pytest.mark.parametrize("values, index", [([0.25, 0.26, 0.24], 1), ([0.24, 0.26, 0.25], 1), ([0.27, 0.26, 0.24], 0), ([0.24, 0.26, 0.28], 2)])
def test_best_of_in_any_order(values, index):
    assert measure.best_of(values) == (index, values[index])


def test_best_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.best_of([])
