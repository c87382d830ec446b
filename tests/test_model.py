import numpy as np
import pytest

from latos import model

ROOM = 26.85  # 300 K


# Leeson's expression, worked by hand at 300 K, F = 4, Ps = 1 mW, f0 = 2.48 GHz, QL = 500:
#   2 F k T / Ps = 2 * 4 * 1.380649e-23 * 300 / 1e-3 = 3.3135576e-17, or -164.7971 dB
#   at 1 MHz, f0 / (2 QL df) = 2.48, squared 6.1504, so the bracket is 7.1504, or +8.5433 dB
#   L(1 MHz) = -156.2538 dBc/Hz
#   at 100 kHz the ratio is 24.8, squared 615.04, bracket 616.04, or +27.8961 dB: -136.9010
def test_leeson_at_one_megahertz_by_hand():
    assert model.leeson_dbc(1e6, 2.48e9, 500, 4, 1e-3, ROOM) == pytest.approx(-156.2538, abs=2e-3)


def test_leeson_at_one_hundred_kilohertz_by_hand():
    assert model.leeson_dbc(1e5, 2.48e9, 500, 4, 1e-3, ROOM) == pytest.approx(-136.9010, abs=2e-3)


def test_leeson_tells_a_factor_of_two_in_q():
    # QL = 1000 halves the ratio: bracket 1 + 1.5376, -160.7528 dBc/Hz, 4.5 dB below
    # QL = 250 doubles it: bracket 1 + 24.6016, +14.0827 dB, -150.7144 dBc/Hz
    assert model.leeson_dbc(1e6, 2.48e9, 1000, 4, 1e-3, ROOM) == pytest.approx(-160.7528, abs=2e-3)
    assert model.leeson_dbc(1e6, 2.48e9, 250, 4, 1e-3, ROOM) == pytest.approx(-150.7144, abs=2e-3)


def test_leeson_keeps_the_square():
    # without the square the bracket would be 3.48, 5.4158 dB, giving -159.3813
    assert model.leeson_dbc(1e6, 2.48e9, 500, 4, 1e-3, ROOM) != pytest.approx(-159.3813, abs=0.5)


def test_leeson_floor_far_out():
    # at 100 MHz the bracket is 1.0006: the floor 2 F k T / Ps alone
    assert model.leeson_dbc(1e8, 2.48e9, 500, 4, 1e-3, ROOM) == pytest.approx(-164.7944, abs=2e-3)


def test_leeson_scales_with_noise_factor_and_power():
    base = model.leeson_dbc(1e6, 2.48e9, 500, 4, 1e-3, ROOM)
    assert model.leeson_dbc(1e6, 2.48e9, 500, 8, 1e-3, ROOM) - base == pytest.approx(3.0103, abs=1e-3)
    assert model.leeson_dbc(1e6, 2.48e9, 500, 4, 1e-4, ROOM) - base == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("bad", [(0, 2.48e9, 500, 4, 1e-3), (1e6, 2.48e9, 0, 4, 1e-3), (1e6, 2.48e9, 500, 4, -1e-3)])
def test_leeson_refuses_non_positive_inputs(bad):
    with pytest.raises(ValueError):
        model.leeson_dbc(*bad)


# Leeson's flicker factor (1 + fc / df), worked by hand on the same case:
#   at df = fc the factor is 2, +3.0103 dB: L(1 MHz) with fc = 1 MHz is -153.2435
#   at df = fc / 10 it is 11, +10.4139 dB: L(100 kHz) with fc = 1 MHz is -126.4871
def test_leeson_flicker_at_the_corner_doubles_the_density():
    white = model.leeson_dbc(1e6, 2.48e9, 500, 4, 1e-3, ROOM)
    flicker = model.leeson_dbc(1e6, 2.48e9, 500, 4, 1e-3, ROOM, flicker_hz=1e6)
    assert flicker - white == pytest.approx(3.0103, abs=1e-4)
    assert flicker == pytest.approx(-153.2435, abs=2e-3)


def test_leeson_flicker_a_decade_below_the_corner():
    white = model.leeson_dbc(1e5, 2.48e9, 500, 4, 1e-3, ROOM)
    flicker = model.leeson_dbc(1e5, 2.48e9, 500, 4, 1e-3, ROOM, flicker_hz=1e6)
    assert flicker - white == pytest.approx(10.4139, abs=1e-4)
    assert flicker == pytest.approx(-126.4871, abs=2e-3)


def test_leeson_without_a_corner_is_the_white_estimate():
    assert model.leeson_dbc(1e6, 2.48e9, 500, 4, 1e-3, ROOM, flicker_hz=0) == pytest.approx(-156.2538, abs=2e-3)


def test_leeson_refuses_a_negative_corner():
    with pytest.raises(ValueError):
        model.leeson_dbc(1e6, 2.48e9, 500, 4, 1e-3, ROOM, flicker_hz=-1.0)


# flicker corner, worked by hand:
#   excess 4e5 / f on decades from 1 kHz crosses 1 at 400 kHz exactly
#   excess 3 at 100 kHz and 0.5 at 1 MHz: log10 3 / (log10 3 - log10 0.5) = 0.477121 / 0.778151
#   = 0.613147 of the decade, so the corner is 10^5.613147 = 410343 Hz
DECADES = [1e3, 1e4, 1e5, 1e6, 1e7]


def test_flicker_corner_of_a_pure_one_over_f():
    excess = [400, 40, 4, 0.4, 0.04]
    assert model.flicker_corner(DECADES, excess) == pytest.approx(4e5, rel=1e-9)


def test_flicker_corner_interpolates_in_log_log():
    excess = [300, 30, 3, 0.5, 0.05]
    assert model.flicker_corner(DECADES, excess) == pytest.approx(410343, rel=1e-5)


def test_flicker_corner_in_either_order():
    excess = [300, 30, 3, 0.5, 0.05]
    assert model.flicker_corner(DECADES[::-1], excess[::-1]) == pytest.approx(410343, rel=1e-5)


def test_flicker_corner_takes_the_highest_crossing():
    # a bump at 1 MHz crosses 1 three times; the corner is the last fall, 1 MHz to 10 MHz,
    # where 2 falls to 0.2: log10 2 / 1 = 0.30103 of the decade, so 10^6.30103 = 2e6
    excess = [4, 0.5, 0.5, 2, 0.2]
    assert model.flicker_corner(DECADES, excess) == pytest.approx(2e6, rel=1e-6)


@pytest.mark.parametrize("excess", [[0.9, 0.5, 0.1, 0.01, 0.001], [9, 8, 7, 6, 5]])
def test_flicker_corner_outside_the_sweep_is_refused(excess):
    with pytest.raises(ValueError):
        model.flicker_corner(DECADES, excess)


# tank

def test_detuning_is_two_q_df_over_f_near_resonance():
    inductance, capacitance, resistance = 5e-9, 0.8e-12, 600.0
    resonance = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    quality = resistance / (2 * np.pi * resonance * inductance)
    frequency = resonance * 1.002
    exact = model.detuning(model.tank_admittance(frequency, 1 / resistance, capacitance, inductance))
    assert exact == pytest.approx(model.detuning_from_frequency(frequency, resonance, quality), rel=2e-3)
    assert exact > 0
    below = model.detuning(model.tank_admittance(resonance / 1.002, 1 / resistance, capacitance, inductance))
    assert below == pytest.approx(-exact, rel=5e-3)


def test_tank_capacitance_recovers_the_capacitor():
    admittance = model.tank_admittance(2.48e9, 1e-3, 0.83e-12, 5e-9)
    assert model.tank_capacitance(admittance, 2.48e9, 5e-9) == pytest.approx(0.83e-12, rel=1e-12)


def test_amplitude_and_peak_of_a_known_waveform():
    # cos(t) + 0.5 cos(2t): the peak is 1.5 at t = 0, the trough -0.75 at cos(t) = -1/2
    phasors = np.array([1.0, 0.5])
    assert model.positive_peak(phasors) == pytest.approx(1.5, abs=1e-6)
    assert model.amplitude(phasors) == pytest.approx(1.125, abs=1e-4)


def test_amplitude_does_not_depend_on_the_time_origin():
    phasors = np.array([0.4 * np.exp(0.3j), 0.02 * np.exp(1.1j), 0.003 * np.exp(2.0j)])
    shift = np.exp(1j * 0.77 * np.arange(1, 4))
    assert model.amplitude(phasors * shift) == pytest.approx(model.amplitude(phasors), rel=1e-4)


def test_peak_follows_the_second_harmonic_phase():
    # the same swing, but a second harmonic in phase with the crest lifts the peak
    crest = model.positive_peak(np.array([1.0, 0.05]))
    trough = model.positive_peak(np.array([1.0, -0.05]))
    assert crest == pytest.approx(1.05, abs=1e-6)
    assert trough < crest - 0.04


def test_tank_voltage_is_current_times_impedance_out_of_the_tank():
    assert model.tank_voltage([1e-3], [500.0])[0] == pytest.approx(-0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_buffer_current_interpolates_between_drives_in_either_order(order):
    drives = np.array([0.3, 0.4])[::order]
    currents = np.array([[1e-3, 1e-4j], [2e-3, 2e-4j]])[::order]
    current = model.buffer_current(0.35, drives, currents)
    assert abs(current[0]) == pytest.approx(1.5e-3)
    assert np.angle(current[1]) == pytest.approx(np.pi / 2)


def test_buffer_current_refuses_a_drive_far_outside():
    with pytest.raises(ValueError):
        model.buffer_current(0.8, [0.3, 0.4], [[1e-3], [2e-3]])


# climb

def lorentz(peak_code, detune=0.2, peak=1.0):
    codes = np.arange(model.CODES)
    return peak / np.sqrt(1 + (detune * (codes - peak_code)) ** 2)


@pytest.mark.parametrize("peak_code", [0.2, 3.4, 7.6, 8.0, 8.4, 9.0, 12.7, 14.9])
def test_exact_climb_reaches_the_best_code(peak_code):
    curve = lorentz(peak_code)
    code, _ = model.climb(curve, model.Exact())
    assert code == int(np.argmax(curve))


def test_climb_visits_codes_as_the_logic_does():
    # first step up falls, so code 7 is tried against the sample of code 8, then 6, and 5 falls
    code, visited = model.climb(lorentz(5.8), model.Exact())
    assert visited == [8, 9, 7, 6, 5] and code == 6
    _, visited = model.climb(lorentz(10.1), model.Exact())
    assert visited == [8, 9, 10, 11]


def test_climb_ends_on_the_last_code_when_it_still_rises():
    code, visited = model.climb(np.arange(model.CODES, dtype=float), model.Exact())
    assert code == 15 and visited[-1] == 15
    code, visited = model.climb(np.arange(model.CODES, dtype=float)[::-1].copy(), model.Exact())
    assert code == 0 and visited[-1] == 0


def test_decisions_need_both_compares():
    assert model.decisions_rise(1.0, 0.5, 0.0, 0.0, 0.0)
    # a difference inside the offset splits the two compares: not a rise
    assert not model.decisions_rise(0.3, 0.5, 0.0, 0.0, 0.0)
    assert not model.decisions_rise(0.3, -0.5, 0.0, 0.0, 0.0)
    # the residual is not cancelled by swapping
    assert model.decisions_rise(-0.1, 0.0, 0.3, 0.0, 0.0)


CLEAN = dict(offset_mean=0.0, offset_sigma=0.0, residual_mean=0.0, residual_sigma=0.0, bias_mean=0.0,
             bias_sigma=0.0, hold_noise=0.0, compare_noise=0.0)


def test_the_residual_turns_with_the_ping_pong():
    rng = np.random.default_rng(0)
    decision = model.Decision(rng, **{**CLEAN, "residual_mean": -0.3})
    # A wins from 0.3 below B: a fall of 0.2 looks like a rise with the present sample on A
    assert decision.rise(1.0, 1.2, present_on_a=True)
    assert not decision.rise(1.0, 1.2, present_on_a=False)
    # and a rise of 0.2 looks like a fall with the present sample on B
    assert not decision.rise(1.2, 1.0, present_on_a=False)
    assert decision.rise(1.2, 1.0, present_on_a=True)


@pytest.mark.parametrize("present_on_a", [True, False])
def test_the_bias_holds_whichever_hold_is_present(present_on_a):
    decision = model.Decision(np.random.default_rng(0), **{**CLEAN, "bias_mean": 0.3})
    assert not decision.rise(1.2, 1.0, present_on_a)
    assert decision.rise(1.4, 1.0, present_on_a)


def test_a_dead_band_stops_the_climb_early():
    curve = lorentz(10.0, peak=100.0)
    rng = np.random.default_rng(1)
    decision = model.Decision(rng, **{**CLEAN, "offset_mean": 30.0})
    code, _ = model.climb(curve, decision)
    # steps near code 8 are smaller than 30, so the climb never leaves code 8
    assert code == 8


def test_yield_of_a_clean_decision_is_whole():
    losses, codes = model.calibration_losses(lorentz(6.3), lorentz(6.3), 200, seed=3, **CLEAN)
    assert np.all(codes == 6) and np.all(losses == 0)


def test_yield_is_seeded():
    arguments = dict(offset_mean=0.0, offset_sigma=0.02, residual_mean=0.0, residual_sigma=0.01, bias_mean=0.0,
                     bias_sigma=0.01, hold_noise=0.005, compare_noise=0.005)
    first, _ = model.calibration_losses(lorentz(6.5), lorentz(6.5), 100, seed=7, **arguments)
    again, _ = model.calibration_losses(lorentz(6.5), lorentz(6.5), 100, seed=7, **arguments)
    assert np.array_equal(first, again)


@pytest.mark.parametrize("loaded_q", [400.0, 500.0, 1000.0])
def test_leeson_loaded_gives_the_series_noise_result_whatever_q(loaded_q):
    # S = 1e-18 V^2/Hz in series with a branch carrying 15 mA peak: at 1 MHz the 1/df^2 part is
    # S / (4 Im^2 Lx^2 (2 pi df)^2) = 1e-18 / (4 * 2.25e-4 * 5.9598e-15 * 3.9478e13) = 4.7225e-15
    series, peak, henry, ohm, carrier = 1e-18, 15e-3, 77.2e-9, 1.15, 2.48e9
    factor, power, loaded = model.leeson_loaded(series, peak ** 2 / 2 * ohm, loaded_q, carrier, henry, ohm, ROOM)
    assert loaded == pytest.approx(2 * np.pi * carrier * henry / loaded_q)
    assert power == pytest.approx(peak ** 2 / 2 * loaded)
    total = 10 ** (model.leeson_dbc(1e6, carrier, loaded_q, factor, power, ROOM) / 10)
    floor = 2 * factor * model.BOLTZMANN * 300.0 / power
    assert total - floor == pytest.approx(4.7225e-15, rel=1e-3)


# waveforms of many tanks at once

def test_stacked_phasors_give_each_tank_its_own_figures():
    first = np.array([0.4 * np.exp(0.3j), 0.02 * np.exp(1.1j), 0.003j])
    second = np.array([0.3, -0.015, 0.001])
    stack = np.array([[first, second], [second, first]])
    assert model.amplitude(stack).shape == (2, 2)
    assert model.amplitude(stack)[0, 1] == pytest.approx(model.amplitude(second))
    assert model.positive_peak(stack)[1, 1] == pytest.approx(model.positive_peak(first))
    assert model.envelope(stack, 0.5)[0, 0] == pytest.approx(0.5 * model.positive_peak(first))


# tolerances of the off-chip parts

HARMONIC_HZ = 2.48e9 * np.arange(1, 4)


def test_retuned_with_nominal_parts_is_the_measured_tank():
    measured = model.tank_admittance(HARMONIC_HZ, 1.0 / 500, 0.8e-12, 5e-9)[None, :].repeat(16, axis=0)
    same = model.retuned(measured, HARMONIC_HZ, 5e-9, 7.79, 0.4e-12, 1.0, 1.0)
    assert np.allclose(same, measured, rtol=1e-12, atol=0)


def test_retuned_lossless_coil_is_the_tank_with_the_scaled_coil():
    # a tank of 1/500 S, 0.4 pF of PA input and 0.4 pF of its own, on a lossless 5 nH coil
    measured = model.tank_admittance(HARMONIC_HZ, 1.0 / 500, 0.8e-12, 5e-9)[None, :]
    changed = model.retuned(measured, HARMONIC_HZ, 5e-9, 0.0, 0.4e-12, 1.05, 0.9)
    # 5% more coil and 10% less PA capacitance: 5.25 nH and 0.76 pF
    assert np.allclose(changed, model.tank_admittance(HARMONIC_HZ, 1.0 / 500, 0.76e-12, 5.25e-9), rtol=1e-12)


def test_retuned_moves_the_resonance_as_the_parts_say():
    # 0.8 pF on 5 nH resonates at 2.5165 GHz; 10% more PA capacitance (0.84 pF) lowers it by 2.41%
    measured = model.tank_admittance(2.5165e9, 1.0 / 500, 0.8e-12, 5e-9)
    changed = model.retuned(np.array([[measured]]), [2.5165e9], 5e-9, 0.0, 0.4e-12, 1.0, 1.1)
    assert model.tank_capacitance(changed, 2.5165e9, 5e-9)[0, 0] == pytest.approx(0.84e-12, rel=1e-9)


def test_retuned_gives_one_tank_per_draw():
    measured = np.ones((16, 3), complex) * 1e-3
    coil, pa = np.array([1.05, 1.0, 1.0]), np.array([1.0, 1.0, 1.1])
    tanks = model.retuned(measured, HARMONIC_HZ, 5e-9, 7.79, 0.4e-12, coil, pa)
    assert tanks.shape == (3, 16, 3)
    assert np.allclose(tanks[1], measured)
    # more coil leaves less of its negative susceptance; 40 fF more of PA input adds w 40 fF
    assert np.all(tanks[0].imag > measured.imag)
    assert np.allclose(tanks[2] - measured, 1j * 2 * np.pi * HARMONIC_HZ * 0.04e-12)


def test_each_draw_is_judged_against_its_own_best_code():
    tanks = np.array([lorentz(4.0), lorentz(11.0)])
    losses, codes = model.calibration_losses(tanks, tanks, 2, seed=3, **CLEAN)
    assert list(codes) == [4, 11] and np.all(losses == 0)
    # the same draws against the other tank's amplitudes lose what that tank loses at the wrong code
    losses, _ = model.calibration_losses(tanks[::-1], tanks, 2, seed=3, **CLEAN)
    assert losses[0] == pytest.approx(1 - lorentz(11.0)[4]) and losses[1] == pytest.approx(1 - lorentz(4.0)[11])


def test_calibration_losses_refuse_a_tank_count_that_is_not_the_draws():
    with pytest.raises(ValueError):
        model.calibration_losses(np.ones((3, 16)), np.ones((3, 16)), 5, seed=1, **CLEAN)


def test_wiring_of_a_capacitive_slice_by_hand():
    # 40 fF at 2.48 GHz is 623.2 uS; behind 6 ohm it gains R (w C)^2 / (1 + (w R C)^2) = 2.330 uS
    omega = 2 * np.pi * 2.48e9
    slice_on = np.array([1j * omega * 40e-15])
    change = model.slice_wiring(slice_on, np.zeros(1), [[6.0], [6.0, 6.0], [], []])
    assert change[0, 0] == 0
    assert change[1, 0].real == pytest.approx(2.330e-6, rel=1e-3)
    assert change[3, 0].real == pytest.approx(3 * 2.330e-6, rel=1e-3)
    # the series resistance also lowers the slice's capacitance a little, never raises it
    assert change[1, 0].imag < 0


def test_wiring_of_no_resistance_is_nothing():
    change = model.slice_wiring(np.array([1e-4 + 6e-4j]), np.array([1e-6 + 1e-4j]), [[0.0], [0.0] * 2, [0.0] * 4, [0.0] * 8])
    assert np.all(change == 0)
