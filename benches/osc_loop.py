#!/usr/bin/env python3
"""Pole check of the Pierce oscillator's small-signal network: resonator mode and bondwire mode."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from latos import spice  # noqa: E402
from latos.spice import signoff_files  # noqa: E402

PORTS = ["xi", "xo", "xosc.gate", "osc"]
RESONATOR_GHZ = 2.48
SEARCH_GHZ = (4.0, 30.0)
GRID_MHZ = 10.0


def trim_sources(code):
    return [f"Vtrim{bit} trim{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(4)]


def osc_load():
    """The oscillator's load as the top level wires it: the tuned buffer with its tank coil and the PA input."""
    return [
        "Vbuf vdd_buf 0 {vdd}",
        "Xbuffer osc tank en ibias vdd_buf 0 tuned_buffer",
        "Xcoil tank vdd_buf tank_coil",
        "Xpa tank vdd_buf pa_input",
        "XCWosc osc 0 cparasitic c=10f",
    ]


def deck(code, start_ghz, stop_ghz, points):
    header, netlist, _ = signoff_files()
    lines = ["* pierce_osc port admittances", f".include {header}", f".include {netlist}",
             f".include {ROOT}/models/offchip.spice"]
    lines += ["Vdd vdd 0 {vdd}", "Iref 0 ibias 10u", "Xbias ibias 0 bias_ref", "Ven en 0 {vdd}",
              "Xosc xi xo osc en ibias trim3 trim2 trim1 trim0 vdd 0 pierce_osc",
              "Xpadi xi 0 pad", "Xpado xo 0 pad", *trim_sources(code), *osc_load()]

    # each port reaches its AC source through 1 F, so the operating point is the circuit's own
    for index, node in enumerate(PORTS):
        lines += [f"Vport{index} drive{index} 0 dc 0 ac 0", f"Cport{index} drive{index} {node} 1"]
    lines += [".control", "set wr_singlescale", "op", "wrdata op.txt i(vdd)"]
    for index in range(len(PORTS)):
        lines += [f"alter vport{other} acmag={int(other == index)}" for other in range(len(PORTS))]
        lines += [f"ac lin {points} {start_ghz}g {stop_ghz}g",
                  f"wrdata port{index}.txt " + " ".join(f"i(vport{row})" for row in range(len(PORTS)))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def admittances(code):
    """Y(f) between xi, xo, the inverter's gate and its output, with pads and load in place."""
    start, stop = 1.0, SEARCH_GHZ[1] + 1.0
    points = int(round((stop - start) * 1000 / GRID_MHZ)) + 1
    _, _, work = signoff_files()
    spice.run(work, "ports.sp", deck(code, start, stop, points), ["op.txt"] + [f"port{index}.txt" for index in range(len(PORTS))])
    operating = np.loadtxt(work / "op.txt", ndmin=2)[0]
    columns = [np.loadtxt(work / f"port{index}.txt", ndmin=2) for index in range(len(PORTS))]
    frequency = columns[0][:, 0]
    matrix = np.zeros((len(frequency), len(PORTS), len(PORTS)), complex)
    for column, data in enumerate(columns):
        for row in range(len(PORTS)):
            # current into the node is minus the source's branch current
            matrix[:, row, column] = -(data[:, 1 + 2 * row] + 1j * data[:, 2 + 2 * row])
    return frequency, matrix, -operating[1]


def offchip():
    """Element values of the off-chip models (fbar, bondwire, tank coil, PA input), read from models/offchip.spice."""
    values, inside = {}, None
    for line in (ROOT / "models" / "offchip.spice").read_text().split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
        elif words[0].lower() == ".ends":
            inside = None
        elif inside in ("fbar", "bondwire", "tank_coil", "pa_input") and words[0][0].lower() in "rlc":
            values[f"{inside}.{words[0].lower()}"] = spice_number(words[3])
    needed = ["fbar.rx", "fbar.lx", "fbar.cx", "fbar.cp", "bondwire.l1"]
    if absent := [name for name in needed if name not in values]:
        sys.exit(f"osc_loop: models/offchip.spice lacks {', '.join(absent)}")
    return values


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


class Network:
    """Chip admittances, continued off the jw axis by a local polynomial, closed by the bondwires and the resonator."""

    WINDOW = 2 * np.pi * 1.5e9
    DEGREE = 5

    def __init__(self, frequency, matrix, parts, extra_gm=0.0):
        self.omega = 2 * np.pi * frequency
        self.matrix = matrix
        self.parts = parts
        self.extra_gm = extra_gm
        self.center = None

    def fit(self, center):
        near = np.abs(self.omega - center) <= self.WINDOW
        if near.sum() < 3 * self.DEGREE:
            raise ValueError("too few admittance points around the mode")
        x = (self.omega[near] - center) / self.WINDOW
        basis = np.vander(x, self.DEGREE + 1, increasing=True)
        flat = self.matrix[near].reshape(near.sum(), -1)
        self.coefficients = np.linalg.lstsq(basis, flat, rcond=None)[0].reshape(self.DEGREE + 1, 4, 4)
        self.center = center

    def chip(self, s):
        # s / j is w - j sigma, so the fit in w continues to the whole plane
        x = (s / 1j - self.center) / self.WINDOW
        value = sum(coefficient * x**power for power, coefficient in enumerate(self.coefficients))
        value[3, 2] += self.extra_gm
        return value

    def external(self, s):
        parts = self.parts
        motional = parts["fbar.rx"] + s * parts["fbar.lx"] + 1 / (s * parts["fbar.cx"])
        resonator = 1 / (1 / motional + s * parts["fbar.cp"])
        return 1 / (2 * s * parts["bondwire.l1"] + resonator)

    def determinant(self, s):
        total = self.chip(s)
        branch = self.external(s)
        total[0, 0] += branch
        total[1, 1] += branch
        total[0, 1] -= branch
        total[1, 0] -= branch
        return np.linalg.det(total)

    def newton(self, s):
        for _ in range(100):
            step = 1e-7 * abs(s)
            slope = (self.determinant(s + step) - self.determinant(s - step)) / (2 * step)
            move = self.determinant(s) / slope
            # a damped step keeps Newton near the band it started in
            if abs(move) > 0.05 * abs(s):
                move *= 0.05 * abs(s) / abs(move)
            s -= move
            if abs(move) < 1e-10 * abs(s):
                return s
        return None

    def pole(self, guess):
        """A pole near `guess`, the chip's fit renewed around each estimate until it stays put."""
        s = complex(guess)
        for _ in range(10):
            if not self.omega[0] <= s.imag <= self.omega[-1]:
                return None
            self.fit(s.imag)
            found = self.newton(s)
            if found is None:
                return None
            moved = abs(found.imag - self.center)
            s = found
            if moved < 0.05 * self.WINDOW:
                return s
        return None


def modes(network):
    """The resonator's pole, then every other pole that Newton reaches from starts across the search band."""
    found = [network.pole(2j * np.pi * RESONATOR_GHZ * 1e9)]
    low, high = (2 * np.pi * band * 1e9 for band in SEARCH_GHZ)
    for start in np.arange(low, high, 2 * np.pi * 0.5e9):
        pole = network.pole(complex(-0.02 * start, start))
        inside = pole is not None and low <= pole.imag <= high
        if inside and all(abs(pole - other) > 1e-3 * abs(pole) for other in found if other is not None):
            found.append(pole)
    return found


def bisect(frequency, matrix, parts, pole, low, high):
    """The added transconductance at which the pole that starts at `pole` crosses the jw axis."""
    start = Network(frequency, matrix, parts, low).pole(pole)
    if start is None:
        sys.exit("osc_loop: a pole was lost while stepping gm")
    unstable_low = start.real > 0
    for _ in range(30):
        middle = (low + high) / 2
        trial = Network(frequency, matrix, parts, middle).pole(pole)
        if trial is not None and (trial.real > 0) == unstable_low:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", type=int, default=0)
    args = parser.parse_args()
    frequency, matrix, supply = admittances(args.trim)
    parts = offchip()

    carrier = np.argmin(abs(frequency - RESONATOR_GHZ * 1e9))
    gm = matrix[carrier, 3, 2].real
    print(f"trim = {args.trim}")
    print(f"gm_ms = {gm * 1e3:.2f}")
    print(f"supply_ma = {supply * 1e3:.3f}")

    # the core nodes with the pads hanging on them, the pins left open
    core = matrix[carrier]
    reduced = core[2:, 2:] - core[2:, :2] @ np.linalg.solve(core[:2, :2], core[:2, 2:])
    omega = 2 * np.pi * frequency[carrier]
    print(f"c1_ff = {(reduced[0, 0] + reduced[0, 1]).imag / omega * 1e15:.0f}")
    print(f"c2_ff = {(reduced[1, 1] + reduced[1, 0]).imag / omega * 1e15:.0f}")
    print(f"c_gd_ff = {-reduced[0, 1].imag / omega * 1e15:.0f}")
    print(f"g_out_ms = {reduced[1, 1].real * 1e3:.3f}")

    network = Network(frequency, matrix, parts)
    poles = modes(network)
    resonator = poles[0]
    if resonator is None or abs(resonator.imag / (2 * np.pi) / 1e9 - RESONATOR_GHZ) > 0.1:
        sys.exit("osc_loop: the resonator's mode was not found")
    growth_ns = 1e9 / resonator.real if resonator.real > 0 else float("inf")
    print(f"resonator_ghz = {resonator.imag / (2 * np.pi) / 1e9:.5f}")
    print(f"growth_tau_ns = {growth_ns:.1f}")

    # a pole further off the axis than the fit window lies beyond what the continuation can tell
    others = [pole for pole in poles[1:] if pole is not None and -pole.real < Network.WINDOW]
    if not others:
        sys.exit("osc_loop: no parasitic mode found in the search band")
    worst = max(others, key=lambda pole: pole.real)
    for number, pole in enumerate(sorted(others, key=lambda pole: pole.imag)):
        print(f"mode{number}_ghz = {pole.imag / (2 * np.pi) / 1e9:.3f}")
        print(f"mode{number}_decay_per_ns = {-pole.real / 1e9:.3f}")

    critical = gm + bisect(frequency, matrix, parts, resonator, -gm, 0.0)
    print(f"gm_crit_ms = {critical * 1e3:.2f}")
    limit_ms = (gm + bisect(frequency, matrix, parts, worst, 0.0, 0.1)) * 1e3
    print(f"damped_up_to_gm_ms = {limit_ms:.1f}")
    print(f"bondwire_mode_damped = {int(worst.real < 0)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        sys.exit(f"osc_loop: {error}")
