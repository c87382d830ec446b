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


def distorted_carrier(frequency, step=10e-12, phase=0.0):
    time = np.arange(0, 100e-9, step)
    angle = 2 * np.pi * frequency * time + phase
    # the drain node of the oscillator: mostly near the top of a 1.32 V supply, 6% second harmonic
    signal = 0.45 + 0.25 * np.sin(angle) + 0.06 * np.sin(2 * angle + 1.1) + 0.02 * np.sin(3 * angle)
    return time, signal


@pytest.mark.parametrize("phase", [0.0, 0.7, 1.9])
def test_tone_frequency_of_a_distorted_carrier_at_16_points_a_cycle(phase):
    time, signal = distorted_carrier(2.4718e9, phase=phase)
    frequency, error = measure.tone_fit(time, signal, 20e-9, 98e-9)
    assert frequency == pytest.approx(2.4718e9, rel=0.1e-6)
    assert error < 0.1e-6 * frequency


def test_tone_frequency_tells_one_ppm_in_both_orders():
    low = measure.tone_frequency(*distorted_carrier(2.4718e9), 20e-9, 98e-9)
    high = measure.tone_frequency(*distorted_carrier(2.4718e9 * (1 + 1e-6)), 20e-9, 98e-9)
    assert (high - low) / low == pytest.approx(1e-6, abs=0.1e-6)
    assert (low - high) / high == pytest.approx(-1e-6, abs=0.1e-6)


def test_tone_fit_reports_the_spread_of_a_jittered_carrier():
    time, signal = distorted_carrier(2.4718e9, step=1e-12)
    clean = measure.tone_fit(time, signal, 20e-9, 98e-9)[1]
    rng = np.random.default_rng(7)
    jittered = measure.tone_fit(time + rng.normal(0, 0.5e-12, time.size), signal, 20e-9, 98e-9)[1]
    assert jittered > 10 * clean


def test_tone_frequency_without_crossings_fails():
    time = np.linspace(0, 100e-9, 10001)
    with pytest.raises(measure.MeasureError):
        measure.tone_frequency(time, np.full_like(time, 0.6), 10e-9, 90e-9)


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


def test_value_at_interpolates():
    time = np.array([0.0, 1e-9, 3e-9])
    signal = np.array([0.0, 0.2, 1.0])
    assert measure.value_at(time, signal, 0.5e-9) == pytest.approx(0.1)
    assert measure.value_at(time, signal, 2e-9) == pytest.approx(0.6)


def test_value_at_outside_the_waveform_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, time, 1.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.value_at(time, time[:-1], 0.5e-9)


def test_average_of_a_sine_is_its_offset():
    time, signal = sine(amplitude=0.3, offset=0.6)
    period = 1 / CARRIER
    assert measure.average(time, signal, 10 * period, 30 * period) == pytest.approx(0.6, abs=1e-4)


def test_average_weights_uneven_steps_by_time():
    # dense samples while the signal is high would count 0.9 by samples
    time = np.concatenate([np.linspace(0, 1, 91), np.linspace(1.1, 2, 10)])
    signal = np.where(time <= 1, 1.0, 0.0)
    assert measure.average(time, signal, 0, 2) == pytest.approx(0.525, abs=0.03)


def test_harmonics_of_a_known_waveform():
    rng = np.random.default_rng(3)
    time = np.sort(rng.uniform(0, 40e-9, 8000))
    carrier = 2.4718e9
    signal = 1.2 + 0.42 * np.sin(2 * np.pi * carrier * time) + 0.021 * np.cos(2 * np.pi * 2 * carrier * time + 1.0)
    first, second, third = measure.harmonics(time, signal, 5e-9, 35e-9, carrier, 3)
    assert first == pytest.approx(0.42, rel=1e-3)
    assert second == pytest.approx(0.021, rel=1e-3)
    assert third == pytest.approx(0.0, abs=1e-5)


def test_harmonic_phasors_give_amplitude_and_phase():
    carrier = 2.4718e9
    time = np.arange(0, 20e-9, 5e-12)
    # 0.3 cos(wt - 0.5) + 0.02 cos(2wt + 1.2): phasors 0.3 exp(-0.5j) and 0.02 exp(1.2j)
    signal = 0.7 + 0.3 * np.cos(2 * np.pi * carrier * time - 0.5) + 0.02 * np.cos(4 * np.pi * carrier * time + 1.2)
    first, second = measure.harmonic_phasors(time, signal, 2e-9, 18e-9, carrier, 2)
    assert first == pytest.approx(0.3 * np.exp(-0.5j), abs=1e-6)
    assert second == pytest.approx(0.02 * np.exp(1.2j), abs=1e-6)


@pytest.mark.parametrize("origin", [0.0, 0.13e-9, 0.37e-9])
def test_harmonic_shape_of_a_known_waveform_wherever_the_window_starts(origin):
    carrier = 2.4718e9
    time = np.arange(0, 40e-9, 10e-12)
    angle = 2 * np.pi * carrier * (time + origin) + 0.3
    signal = 1.2 + 0.40 * np.cos(angle) + 0.02 * np.cos(2 * angle + np.radians(96)) \
        + 0.003 * np.cos(3 * angle + np.radians(298))
    ratios, phases = measure.harmonic_shape(time, signal, 5e-9, 35e-9, carrier, 3)
    assert ratios == pytest.approx([0.05, 0.0075], rel=1e-3)
    assert phases == pytest.approx([96.0, 298.0], abs=0.1)


def test_harmonic_shape_of_a_sine_fundamental():
    # a sine is a cosine 90 degrees late, so the second harmonic's cosine phase moves by 180
    carrier = 2.4718e9
    time = np.arange(0, 40e-9, 10e-12)
    angle = 2 * np.pi * carrier * time
    signal = 0.4 * np.sin(angle) + 0.02 * np.cos(2 * angle)
    ratios, phases = measure.harmonic_shape(time, signal, 5e-9, 35e-9, carrier, 2)
    assert ratios[0] == pytest.approx(0.05, rel=1e-3)
    assert phases[0] == pytest.approx(180.0, abs=0.1)


def test_harmonic_shape_needs_a_second_harmonic():
    time, signal = sine()
    with pytest.raises(measure.MeasureError):
        measure.harmonic_shape(time, signal, 5e-9, 35e-9, CARRIER, 1)


def test_harmonics_need_a_whole_period():
    time, signal = sine()
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time, signal, 1e-9, 1.2e-9, CARRIER, 2)


@pytest.mark.parametrize("steps, right, expected", [
    ([1.5, -1.5, 3.0, -3.0, 4.5, -4.5], [0, 1, 1, 1, 1, 1], 3.0),
    ([-4.5, 4.5, -3.0, 3.0, -1.5, 1.5], [1, 1, 1, 1, 1, 0], 3.0),
    ([1.52, -1.47, 3.0, -3.1], [1, 0, 1, 1], 3.0),
    ([-1.47, 1.52, -3.1, 3.0], [0, 1, 1, 1], 3.0),
    ([1.52, -1.47, 3.0, -3.1], [1, 1, 1, 1], 1.47),
    ([1.2, -1.5, 3.0, -3.0], [1, 0, 1, 1], 3.0),
    ([1.2, -1.5, 3.0, -3.0], [0, 1, 1, 1], 1.5),
    ([1.5, -1.5, 3.0, -3.0], [1, 1, 1, 1], 1.5),
    ([1.5, -1.5, 3.0, -3.0, 4.5, -4.5], [1, 1, 0, 1, 1, 1], 4.5),
    ([3.0, 3.0, 4.5], [1, 0, 1], 4.5),
    ([3.0, 3.0, 4.5], [0, 1, 1], 4.5),
])
def test_resolution_in_any_order(steps, right, expected):
    assert measure.resolution(steps, right) == pytest.approx(expected)


@pytest.mark.parametrize("steps, right", [
    ([1.5, 3.0, 4.5], [1, 1, 0]),
    ([4.5, 3.0, 1.5], [0, 1, 1]),
    ([], []),
    ([1.5, 3.0], [1]),
    ([1.5, float("nan")], [1, 1]),
    ([1.5, 3.0], ["yes", "yes"]),
])
def test_resolution_that_cannot_be_measured_fails(steps, right):
    with pytest.raises(measure.MeasureError):
        measure.resolution(steps, right)


# worst per-item error, as model_fit picks it code by code

def test_worst_error_finds_the_largest_magnitude_in_either_order():
    model = np.array([1.00, 2.05, 2.90, 4.00])
    reference = np.array([1.00, 2.00, 3.00, 4.00])
    assert measure.worst_error(model, reference) == (2, pytest.approx(-0.10))
    assert measure.worst_error(model[::-1], reference[::-1]) == (1, pytest.approx(-0.10))


def test_worst_error_relative_is_a_fraction_of_the_reference():
    # 2.05 against 2 is 2.5% high, 2.90 against 3 is 3.33% low: the second is worse
    index, error = measure.worst_error([1.0, 2.05, 2.9], [1.0, 2.0, 3.0], relative=True)
    assert index == 2 and error == pytest.approx(-0.1 / 3)
    index, error = measure.worst_error([1.0, 2.1, 2.95], [1.0, 2.0, 3.0], relative=True)
    assert index == 1 and error == pytest.approx(0.05)


def test_worst_error_keeps_its_sign():
    assert measure.worst_error([3.0, 1.0], [1.0, 1.0]) == (0, pytest.approx(2.0))
    assert measure.worst_error([1.0, -1.0], [1.0, 1.0]) == (1, pytest.approx(-2.0))


@pytest.mark.parametrize("values, reference", [([1.0, 2.0], [1.0]), ([], []), ([1.0, np.nan], [1.0, 1.0])])
def test_worst_error_refuses_mismatched_or_garbled_input(values, reference):
    with pytest.raises(measure.MeasureError):
        measure.worst_error(values, reference)


def test_worst_relative_error_refuses_a_zero_reference():
    with pytest.raises(measure.MeasureError):
        measure.worst_error([1.0, 1.0], [1.0, 0.0], relative=True)
