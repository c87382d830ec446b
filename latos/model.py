"""LATOS behavioural model: tank, detector, decision, hill-climb and phase noise."""
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CODES = 16
MID_CODE = 8
PHASE_POINTS = 720


# tank

def detuning(admittance):
    """x = B / G of a parallel tank's admittance, which is 2 Q df / f near resonance."""
    admittance = np.asarray(admittance, dtype=complex)
    return admittance.imag / admittance.real


def tank_admittance(frequency, conductance, capacitance, inductance):
    """Y = G + j (w C - 1 / (w L)) of a parallel R, L, C tank."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return conductance + 1j * (omega * capacitance - 1.0 / (omega * inductance))


def detuning_from_frequency(frequency, resonance, quality):
    """x = 2 Q df / f, the small-detuning form of B / G."""
    return 2.0 * quality * (frequency - resonance) / resonance


def tank_capacitance(admittance, frequency, inductance):
    """The capacitance that a parallel tank with this coil shows at this admittance."""
    omega = 2 * np.pi * frequency
    return (np.asarray(admittance, dtype=complex).imag + 1.0 / (omega * inductance)) / omega


def behind_resistance(admittance, resistance):
    """Y / (1 + R Y), a branch of admittance Y reached through a series resistance R."""
    admittance = np.asarray(admittance, dtype=complex)
    return admittance / (1.0 + resistance * admittance)


def slice_wiring(slice_on, slice_off, resistances):
    """Change in the tank's admittance, [code, harmonic], from the wiring in series with each bank slice.

    slice_on and slice_off are one slice's admittance per harmonic with its switch on and off,
    and resistances[bit] lists the series resistance of each of that bit's slices. A slice of
    admittance Y behind R becomes Y / (1 + R Y), so each code gains the sum over slices of
    Y / (1 + R Y) - Y, about -R Y^2, which is R (w C)^2 of conductance for a slice of capacitance C.
    """
    slice_on = np.asarray(slice_on, dtype=complex)
    slice_off = np.asarray(slice_off, dtype=complex)
    change = np.zeros((CODES, len(slice_on)), complex)
    for code in range(CODES):
        for bit, values in enumerate(resistances):
            branch = slice_on if (code >> bit) & 1 else slice_off
            for resistance in values:
                change[code] += behind_resistance(branch, resistance) - branch
    return change


def retuned(admittance, frequencies, coil_henry, coil_ohm, pa_farad, coil_scale, pa_scale):
    """Tank admittances with the off-chip coil's inductance and the PA input's capacitance scaled.

    admittance[code, harmonic] is the tank measured with the nominal parts at frequencies[harmonic].
    Each part's own admittance is replaced by the scaled part's, the coil keeping its series loss.
    Arrays of scales, one per draw, give the result a leading axis of draws.
    """
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    coil_scale = np.asarray(coil_scale, dtype=float)[..., None, None]
    pa_scale = np.asarray(pa_scale, dtype=float)[..., None, None]
    coil = 1.0 / (coil_ohm + 1j * omega * coil_henry * coil_scale) - 1.0 / (coil_ohm + 1j * omega * coil_henry)
    return np.asarray(admittance, dtype=complex) + coil + 1j * omega * pa_farad * (pa_scale - 1.0)


# buffer

def buffer_current(drive, drives, currents):
    """Complex harmonic currents of the buffer at a drive swing, interpolated between measured drives.

    currents[i][k] is harmonic k + 1 at drives[i]. Each harmonic is interpolated in magnitude and
    phase, because the class AB stage bends its fundamental with drive.
    """
    order = np.argsort(drives)
    drives = np.asarray(drives, dtype=float)[order]
    currents = np.asarray(currents, dtype=complex)[order]
    if drive < drives.min() * 0.9 or drive > drives.max() * 1.1:
        raise ValueError(f"drive {drive:.4g} V lies outside the measured {drives.min():.4g} to {drives.max():.4g} V")
    magnitude = [np.interp(drive, drives, np.abs(currents[:, order])) for order in range(currents.shape[1])]
    phase = [np.interp(drive, drives, np.unwrap(np.angle(currents[:, order]))) for order in range(currents.shape[1])]
    return np.asarray(magnitude) * np.exp(1j * np.asarray(phase))


def tank_voltage(currents, impedances):
    """Harmonic phasors of the tank voltage, V_k = I_k Z_k, with the buffer's current taken out of the tank."""
    return -np.asarray(currents, dtype=complex) * np.asarray(impedances, dtype=complex)


def waveform(phasors, points=PHASE_POINTS):
    """One period of the AC waveform whose harmonic phasors are given, sum of Re(V_k exp(j k theta)).

    The harmonics are on the last axis, so a stack of phasor sets gives a stack of periods.
    """
    phasors = np.asarray(phasors, dtype=complex)
    theta = 2 * np.pi * np.arange(points) / points
    orders = np.arange(1, phasors.shape[-1] + 1)
    return np.real(phasors @ np.exp(1j * np.outer(orders, theta)))


def amplitude(phasors):
    """Half the peak-to-peak swing, the figure the benches measure at the PA input."""
    wave = waveform(phasors)
    return 0.5 * (wave.max(axis=-1) - wave.min(axis=-1))


def positive_peak(phasors):
    """Highest excursion above the DC level, which a peak-following detector tracks."""
    return waveform(phasors).max(axis=-1)


# detector

def envelope(phasors, gain):
    """Detector output change for a tank waveform: it follows the positive peak, not the swing.

    The second harmonic's phase against the fundamental turns as the tank detunes, so the peak
    and the swing can be largest at different codes.
    """
    return gain * positive_peak(phasors)


# decision

def decisions_rise(difference, offset, residual, noise_straight, noise_swapped):
    """Both compares of a step say "higher".

    The straight compare sees difference + residual + offset, the swapped one difference +
    residual - offset, because the crossbar turns the comparator's own offset around while what
    the holds add (residual) stays. Noise is drawn separately for each compare.
    """
    straight = difference + residual + offset + noise_straight > 0
    swapped = difference + residual - offset + noise_swapped > 0
    return straight and swapped


class Decision:
    """One calibration's decision errors, measured as thresholds in hold A minus hold B.

    The comparator's offset turns around with the crossbar. The residual, the centre of the band
    between the straight and swapped thresholds, stays in A minus B, so against present minus
    previous it changes sign as the holds swap roles. The bias is what the present sample must
    exceed the previous one by, whichever hold it is on. Offset, residual and bias are drawn once
    for the run, noise on each held sample and on each compare.
    """

    def __init__(self, rng, offset_mean, offset_sigma, residual_mean, residual_sigma, bias_mean, bias_sigma,
                 hold_noise, compare_noise):
        self.rng = rng
        self.offset = rng.normal(offset_mean, offset_sigma)
        self.residual = rng.normal(residual_mean, residual_sigma)
        self.bias = rng.normal(bias_mean, bias_sigma)
        self.hold_noise = hold_noise
        self.compare_noise = compare_noise

    def sample(self, value):
        return value + self.rng.normal(0.0, self.hold_noise) if self.hold_noise > 0 else value

    def rise(self, present, previous, present_on_a):
        straight, swapped = self.rng.normal(0.0, self.compare_noise, 2) if self.compare_noise > 0 else (0.0, 0.0)
        threshold = self.bias + (self.residual if present_on_a else -self.residual)
        return decisions_rise(present - previous, self.offset, -threshold, straight, swapped)


class Exact:
    """A decision with no offset and no noise."""

    def sample(self, value):
        return value

    def rise(self, present, previous, present_on_a):
        return present > previous


# hill-climb

def climb(envelopes, decision):
    """The calibration logic's climb, step for step, on held envelope samples.

    Code 8 is held first, on hold A. The climb steps up while both decisions say higher; if the very
    first step up does not rise it tries code 7 against the sample of code 8 and goes down.
    The present sample becomes the previous one (ping-pong), so a noisy sample is compared
    twice, and the holds swap roles. At code 15 or 0 a rising step ends the climb on that code; otherwise the climb
    ends on the last code that rose. Returns the final code and the codes visited.
    """
    previous = decision.sample(envelopes[MID_CODE])
    best = MID_CODE
    code = MID_CODE + 1
    present_on_a = False
    going_down = False
    visited = [MID_CODE]
    while True:
        visited.append(code)
        present = decision.sample(envelopes[code])
        at_end = code == (0 if going_down else CODES - 1)
        if decision.rise(present, previous, present_on_a):
            if at_end:
                return code, visited
            best = code
            previous = present
            present_on_a = not present_on_a
            code = code - 1 if going_down else code + 1
        elif not going_down and best == MID_CODE and code == MID_CODE + 1:
            going_down = True
            code = MID_CODE - 1
        else:
            return best, visited


def calibration_losses(amplitudes, envelopes, draws, seed, **errors):
    """Loss of each of draws seeded calibrations against the best fixed code, as fractions.

    With one row of amplitudes and envelopes every draw calibrates the same tank. With a row for
    each draw, each calibration has its own tank and is judged against that tank's best code.
    """
    amplitudes = np.atleast_2d(np.asarray(amplitudes, dtype=float))
    envelopes = np.atleast_2d(np.asarray(envelopes, dtype=float))
    if envelopes.shape != amplitudes.shape or amplitudes.shape[0] not in (1, draws):
        raise ValueError(f"tanks of {amplitudes.shape} amplitudes and {envelopes.shape} envelopes for {draws} draws")
    rng = np.random.default_rng(seed)
    codes = np.empty(draws, dtype=int)
    losses = np.empty(draws)
    for draw in range(draws):
        row = draw if amplitudes.shape[0] > 1 else 0
        codes[draw], _ = climb(envelopes[row], Decision(rng, **errors))
        losses[draw] = 1.0 - amplitudes[row, codes[draw]] / amplitudes[row].max()
    return losses, codes


# phase noise

def leeson_loaded(series_noise, motional_power, loaded_q, carrier_hz, motional_henry, motional_ohm, temp_c=27.0):
    """Leeson's F and Ps for a series resonator, referred to the loaded loss R_L = w0 Lx / QL.

    series_noise is the one-sided density (V^2/Hz) of all the noise in series with the motional
    branch, the resonator's own Rx included, and motional_power is <Im^2> Rx. With F = S / (4 k T R_L)
    and Ps = <Im^2> R_L, the 1/df^2 part of Leeson's expression is S / (4 Im^2 Lx^2 (2 pi df)^2)
    (Im the peak current) whatever QL is. Pairing S / (4 k T Rx) with <Im^2> Rx instead reads
    (Q0 / QL)^2 too high. Returns (F, Ps in W, R_L in ohm).
    """
    loaded_ohm = 2 * np.pi * carrier_hz * motional_henry / loaded_q
    kelvin = temp_c + 273.15
    noise_factor = series_noise / (4 * BOLTZMANN * kelvin * loaded_ohm)
    return noise_factor, motional_power / motional_ohm * loaded_ohm, loaded_ohm


def leeson_dbc(offset_hz, carrier_hz, loaded_q, noise_factor, signal_power_w, temp_c=27.0, flicker_hz=0.0):
    """Leeson's single-sideband phase noise with a flicker corner fc,
    L(df) = 10 log10[(2 F k T / Ps)(1 + (f0 / (2 QL df))^2)(1 + fc / df)].

    flicker_hz is the 1/f corner of the noise that reaches the resonator. At 0 the factor is 1 and
    the estimate holds only far above the sustaining amplifier's own corner. Below fc the factor
    is Leeson's empirical fit of the 1/df^3 region, so a figure there is less sure than one above.
    """
    if min(offset_hz, carrier_hz, loaded_q, noise_factor, signal_power_w) <= 0:
        raise ValueError("Leeson's expression needs positive offset, carrier, Q, F and power")
    if flicker_hz < 0:
        raise ValueError("a flicker corner cannot be negative")
    kelvin = temp_c + 273.15
    floor = 2.0 * noise_factor * BOLTZMANN * kelvin / signal_power_w
    slope = (carrier_hz / (2.0 * loaded_q * offset_hz)) ** 2
    return 10.0 * math.log10(floor * (1.0 + slope) * (1.0 + flicker_hz / offset_hz))


def flicker_corner(frequency_hz, excess):
    """Where a density of the form floor (1 + excess) falls to twice its floor, in Hz.

    excess is the density above the white floor over the floor, sampled at frequency_hz in any
    order. The corner is the highest crossing of excess = 1, found by straight-line
    interpolation of log(excess) against log(f) between the two samples around it, so a pure
    fc / f reads fc exactly. A sweep that never crosses 1 has no corner within it.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    excess = np.asarray(excess, dtype=float)
    if frequency_hz.shape != excess.shape or len(frequency_hz) < 2 or min(frequency_hz) <= 0:
        raise ValueError("a corner needs two or more positive frequencies, each with its excess")
    order = np.argsort(frequency_hz)
    frequency_hz, excess = frequency_hz[order], excess[order]
    above = np.flatnonzero(excess[:-1] >= 1.0) if excess[-1] < 1.0 else []
    if not len(above):
        raise ValueError("the excess does not fall through 1 within the sweep")
    low = above[-1]
    high = low + 1
    logs = np.log(np.maximum(excess[[low, high]], 1e-300))
    share = logs[0] / (logs[0] - logs[1])
    span = np.log(frequency_hz[[low, high]])
    return float(np.exp(span[0] + share * (span[1] - span[0])))
