#!/usr/bin/env python3
"""Q of the FBAR model from its ring-down under trapezoidal integration at 10 ps steps."""
import math
import sys
from pathlib import Path

import numpy as np

from osc_loop import offchip

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from latos import spice  # noqa: E402
SKIP_NS = 5.0


def deck(header, netlist):
    """The FBAR model alone, its terminals shorted through a probe, so the motional branch rings at fs."""
    return "\n".join([
        "* FBAR model ring-down under the RF benches' integration settings",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/models/offchip.spice",
        "Xres a 0 fbar",
        "Vprobe a 0 0",
        ".ic v(xres.m2)=1",
        ".save i(vprobe)",
        ".tran 10p 300n 0 10p uic",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata ringdown.txt i(vprobe)",
        ".endc",
        ".end",
    ]) + "\n"


def ring():
    header, netlist, work = spice.signoff_files()
    spice.run(work, "ringdown.sp", deck(header, netlist), ["ringdown.txt"])
    data = np.loadtxt(work / "ringdown.txt", ndmin=2)
    if data.shape[1] < 2 or len(data) < 100:
        sys.exit("ringdown_q: the ring-down has too few points")
    return data[:, 0], data[:, 1]


def decay(time, current):
    """Frequency and envelope decay rate from the peaks of each half cycle."""
    keep = time > SKIP_NS * 1e-9
    time, current = time[keep], current[keep]
    sign = np.signbit(current)
    edges = np.flatnonzero(sign[1:] != sign[:-1])
    if len(edges) < 20:
        sys.exit("ringdown_q: the model does not ring")
    crossings = [time[k] - current[k] * (time[k + 1] - time[k]) / (current[k + 1] - current[k]) for k in edges]
    frequency = (len(crossings) - 1) / 2 / (crossings[-1] - crossings[0])

    peaks, stamps = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        index = start + 1 + int(np.argmax(np.abs(current[start + 1:stop + 1])))
        if index == 0 or index + 1 >= len(current):
            continue
        # a parabola through the sample and its neighbours, on their own (uneven) times
        x = time[index - 1:index + 2] - time[index]
        y = np.abs(current[index - 1:index + 2])
        a, b, c = np.polyfit(x, y, 2)
        top = -b / (2 * a) if a < 0 else 0.0
        peaks.append(c - b * b / (4 * a) if a < 0 else y[1])
        stamps.append(time[index] + top)
    slope, _ = np.polyfit(stamps, np.log(peaks), 1)
    return frequency, -slope


def main():
    parts = offchip()
    time, current = ring()
    frequency, rate = decay(time, current)
    if rate <= 0:
        sys.exit("ringdown_q: the ring-down does not decay")
    measured = 2 * math.pi * frequency / (2 * rate)
    series = 1 / (2 * math.pi * math.sqrt(parts["fbar.lx"] * parts["fbar.cx"]))
    expected = 2 * math.pi * series * parts["fbar.lx"] / parts["fbar.rx"]
    error = measured / expected - 1
    print(f"ring_ghz = {frequency / 1e9:.5f}")
    print(f"q_model = {expected:.1f}")
    print(f"q_measured = {measured:.1f}")
    print(f"q_error_pct = {100 * error:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        sys.exit(f"ringdown_q: {error}")
