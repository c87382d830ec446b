"""Waveform measurements used by the benches' scripts."""
import numpy as np


class MeasureError(ValueError):
    pass


def window(time, signal, start, stop):
    """Samples of a signal between two times; fails when the window holds too few."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise MeasureError("time and signal differ in length")
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 8:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds {np.count_nonzero(keep)} samples")
    return time[keep], signal[keep]


def peak_amplitude(time, signal, start, stop):
    """Half the peak-to-peak swing in the window, in the signal's unit."""
    _, values = window(time, signal, start, stop)
    return 0.5 * (values.max() - values.min())


def crossings(time, signal, level, rising=True):
    """Interpolated times at which the signal crosses a level in one direction."""
    time = np.asarray(time, dtype=float)
    offset = np.asarray(signal, dtype=float) - level
    if rising:
        index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        index = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    share = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def tone_fit(time, signal, start, stop):
    """Frequency of the dominant tone and its standard error, both in Hz.

    The rising crossings of the window's mean are fitted to a straight line in the cycle
    count. The mean is where a distorted carrier is steepest, and the fit uses every edge,
    so the figure does not rest on the first and last crossings alone.
    """
    times, values = window(time, signal, start, stop)
    edges = crossings(times, values, values.mean(), rising=True)
    if edges.size < 3:
        raise MeasureError("fewer than three crossings in the window")
    cycles = np.arange(edges.size, dtype=float)
    slope, intercept = np.polyfit(cycles, edges, 1)
    if slope <= 0:
        raise MeasureError("crossings out of order")
    residual = edges - (slope * cycles + intercept)
    if edges.size > 3:
        spread = np.sqrt(np.sum(residual ** 2) / (edges.size - 2) / np.sum((cycles - cycles.mean()) ** 2))
    else:
        spread = 0.0
    return 1.0 / slope, spread / slope ** 2


def tone_frequency(time, signal, start, stop):
    """Frequency of the dominant tone from its rising mean crossings, in Hz."""
    return tone_fit(time, signal, start, stop)[0]


def first_crossing(time, signal, level, rising=True, after=0.0):
    """Time of the first crossing after a given time."""
    edges = crossings(time, signal, level, rising)
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")
    return edges[0]


def best_of(values):
    """Index and value of the largest entry; the first one wins a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick from")
    index = int(np.argmax(values))
    return index, float(values[index])


def worst_error(values, reference, relative=False):
    """Index and signed size of the largest per-item error of values against a reference.

    relative gives the error as a fraction of the reference item; the first item wins a tie.
    """
    values = np.asarray(values, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if values.shape != reference.shape or values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{values.shape} values against {reference.shape} reference values")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(reference))):
        raise MeasureError("a value that is not finite")
    if relative and np.any(reference == 0):
        raise MeasureError("a relative error against a reference of zero")
    errors = values / reference - 1.0 if relative else values - reference
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])


def value_at(time, signal, at):
    """Signal at one time, interpolated between the samples either side."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape:
        raise MeasureError("time and signal differ in length")
    if time.size < 2 or not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.4g} s lies outside the waveform")
    return float(np.interp(at, time, signal))


def average(time, signal, start, stop):
    """Time-weighted mean in the window, so that uneven time steps count by their length."""
    times, values = window(time, signal, start, stop)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (times[-1] - times[0]))


def _harmonic_fit(time, signal, start, stop, frequency, count):
    """Complex amplitude c of each harmonic k, so that the signal is the sum of Re(c exp(j k w t))."""
    times, values = window(time, signal, start, stop)
    if (times[-1] - times[0]) * frequency < 1:
        raise MeasureError("window shorter than one period")
    columns = [np.ones_like(times)]
    for order in range(1, count + 1):
        phase = 2 * np.pi * order * frequency * times
        columns += [np.cos(phase), np.sin(phase)]
    if len(columns) > times.size:
        raise MeasureError("too few samples for the harmonics asked")
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return fit[1::2] - 1j * fit[2::2]


def harmonic_phasors(time, signal, start, stop, frequency, count):
    """Complex amplitudes of the first count harmonics, the signal being the sum of Re(c exp(j k w t))."""
    return _harmonic_fit(time, signal, start, stop, frequency, count)


def harmonics(time, signal, start, stop, frequency, count):
    """Amplitudes of the first count harmonics of a known frequency, by least squares."""
    return np.abs(_harmonic_fit(time, signal, start, stop, frequency, count))


def harmonic_shape(time, signal, start, stop, frequency, count):
    """Harmonics 2 to count against the fundamental: amplitude ratios, and cosine phases in degrees.

    The phase of harmonic k is taken against k times the fundamental's, so the shape does not
    depend on where the window starts.
    """
    if count < 2:
        raise MeasureError("a shape needs at least the second harmonic")
    fit = _harmonic_fit(time, signal, start, stop, frequency, count)
    if abs(fit[0]) == 0:
        raise MeasureError("no fundamental in the window")
    orders = np.arange(2, count + 1)
    ratios = np.abs(fit[1:]) / abs(fit[0])
    phases = np.degrees(np.angle(fit[1:]) - orders * np.angle(fit[0])) % 360
    return ratios, phases


def resolution(steps, right, spread=0.05):
    """Smallest step size from which every larger step was decided right.

    Steps count by size, whatever their sign. Sizes within `spread` of the largest one in
    their group are one ladder size (a step up and its step down), and a size counts as
    resolved only when every step of it was. Fails when the largest size itself was decided
    wrong, since the resolution then lies beyond the steps given.
    """
    sizes = np.abs(np.asarray(steps, dtype=float))
    right = np.asarray(right)
    if sizes.size == 0 or sizes.shape != right.shape:
        raise MeasureError("steps and decisions are empty or differ in length")
    if not np.all(np.isfinite(sizes)) or not np.all(np.isin(right, [0, 1])):
        raise MeasureError("a step that is not a number or a decision that is not true or false")
    right = right.astype(bool)
    order = np.argsort(sizes)[::-1]
    smallest = None
    index = 0
    while index < order.size:
        top = sizes[order[index]]
        group = [position for position in order[index:] if sizes[position] >= top * (1 - spread)]
        if not right[group].all():
            break
        smallest = float(min(sizes[group]))
        index += len(group)
    if smallest is None:
        raise MeasureError(f"the largest step ({sizes.max():.4g}) is decided wrong")
    return smallest


def threshold(levels, high):
    """Level at which a binary decision turns from low to high, from decisions taken at known levels.

    The levels are sorted, and the cut that leaves the fewest decisions on the wrong side (a high
    below it or a low above it) wins; the threshold is the midpoint of the two levels either side
    of the cut, averaged over equally good cuts. Returns the threshold and the number of decisions
    on the wrong side of it. Fails when every decision is the same, since the threshold then lies
    beyond the levels given.
    """
    levels = np.asarray(levels, dtype=float)
    high = np.asarray(high)
    if levels.size == 0 or levels.shape != high.shape:
        raise MeasureError("levels and decisions are empty or differ in length")
    if not np.all(np.isfinite(levels)) or not np.all(np.isin(high, [0, 1])):
        raise MeasureError("a level that is not a number or a decision that is not true or false")
    high = high.astype(bool)
    if high.all() or not high.any():
        raise MeasureError(f"every decision is {'high' if high.all() else 'low'} from {levels.min():.4g} "
                           f"to {levels.max():.4g}")
    order = np.argsort(levels, kind="stable")
    ordered, decided = levels[order], high[order]
    # cut c puts ordered[:c] below the threshold; wrong = highs below plus lows above
    highs_below = np.concatenate([[0], np.cumsum(decided)])
    lows_above = np.concatenate([np.cumsum((~decided)[::-1])[::-1], [0]])
    wrong = highs_below + lows_above
    cuts = [cut for cut in range(1, levels.size) if wrong[cut] == wrong[1:-1].min()
            and ordered[cut] > ordered[cut - 1]]
    if not cuts:
        raise MeasureError("the decisions change only between equal levels")
    centre = float(np.mean([0.5 * (ordered[cut - 1] + ordered[cut]) for cut in cuts]))
    return centre, int(wrong[cuts[0]])
