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


def tone_frequency(time, signal, start, stop):
    """Frequency of the dominant tone from its rising mean crossings, in Hz."""
    times, values = window(time, signal, start, stop)
    edges = crossings(times, values, values.mean(), rising=True)
    if edges.size < 3:
        raise MeasureError("fewer than three crossings in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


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
