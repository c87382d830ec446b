#!/usr/bin/env python3
"""phase_noise: Leeson estimate of the Pierce oscillator's phase noise from its steady state, .ac and .noise.

Every figure is an estimate, Leeson's model fed with a transient's carrier power, a small-signal
noise factor, the open loop's phase slope and a flicker corner from .noise at low frequency,
never a simulated spectrum.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from latos import measure, rawfile, spice  # noqa: E402
from latos.spice import signoff_files  # noqa: E402
from latos.model import BOLTZMANN, flicker_corner, leeson_dbc, leeson_loaded  # noqa: E402
from osc_loop import offchip, osc_load  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TRIM = 8                          # mid-range code, where calibration lands the tank
KICK_MA = 15.0                    # seed of the motional current (tt settles at 15.3 mA)
TRAN_NS = 250.0
WINDOWS_NS = [(170.0, 210.0), (210.0, 250.0)]   # settle check: the two must agree
SETTLE_LIMIT_PCT = 2.0            # of the power; beyond it the figures would not be a steady state's
RESEED_PCT = 1.0                  # a first run that moved more is run again from its envelope's limit
AC_GHZ = (2.438, 2.500)           # around the bare resonator's fs (2.440) and fp (2.494)
AC_POINTS = 2481                  # 25 kHz steps against a loaded bandwidth of about 5 MHz
PORTS = ["xi", "xo", "xosc.gate", "osc"]
RPPD_CHECK = "w=0.5u l=110u"      # the feedback resistor's geometry
SWEEP_HZ = (1e3, 1e9)             # low-frequency noise sweep
SWEEP_PER_DECADE = 20
# a flicker source and the white sources that sit exactly where it does, by mechanism name
# (PSP's drain current noise, and the flicker of SPICE's own resistor)
COLOCATED = {"flicker": ("idid", "ididedge"), "1overf": ("thermal",)}
OFFSETS = [(1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz")]


def fail(message):
    sys.exit(f"phase_noise: {message}")


def temperature():
    try:
        return float(os.environ.get("SIGNOFF_TEMP", "27"))
    except ValueError:
        fail("SIGNOFF_TEMP is not a number")


def circuit(parts, kick_ma=0.0, series_ac=0):
    """Oscillator on the explicit BVD resonator, with pads, bondwires and the buffer as load.

    The resonator's elements are written out (values from models/offchip.spice) so that a
    source can sit in series with the motional branch: Vser is the noise deck's input and
    Ikick seeds the motional current for the transient (0 elsewhere).
    """
    header, netlist, _ = signoff_files()
    lines = [f".include {header}", f".include {netlist}", f".include {ROOT}/models/offchip.spice",
             "Vdd vdd 0 {vdd}", "Iref 0 ibias 10u", "Xbias ibias 0 bias_ref", "Ven en 0 {vdd}"]
    lines += [f"Vtrim{bit} trim{bit} 0 {{vdd*{(TRIM >> bit) & 1}}}" for bit in range(4)]
    lines += ["Xosc xi xo osc en ibias trim3 trim2 trim1 trim0 vdd 0 pierce_osc",
              "Xpadi xi 0 pad", "Xpado xo 0 pad", *osc_load(),
              "Xbondi xi ra bondwire", "Xbondo rb xo bondwire",
              f"Cp ra rb {parts['fbar.cp']:.6g}",
              f"Rx ra m1 {parts['fbar.rx']:.6g}",
              f"Lx m1 m2 {parts['fbar.lx']:.6g}",
              f"Cx m2 m3 {parts['fbar.cx']:.6g}",
              f"Vser m3 rb dc 0 ac {series_ac}"]
    if kick_ma:
        # DC current circulates through Rx and Lx only; stepped to zero it leaves Lx carrying it
        lines.append(f"Ikick m2 ra pwl(0 {kick_ma * 1e-3:.6g} 10p 0)")
    return lines


def run(name, text):
    """Start ngspice on a deck in $SIGNOFF_DIR."""
    _, _, work = signoff_files()
    return spice.start(work, name, text)


def finish(process, name, outputs):
    _, _, work = signoff_files()
    return spice.finish(process, work, name, outputs)


def tran_deck(parts, kick_ma, stem):
    lines = ["* phase_noise: oscillator steady state from a seeded motional current"]
    lines += circuit(parts, kick_ma)
    lines += [f".tran 10p {TRAN_NS:g}n 0 10p", ".control",
              "save i(vser) v(osc) v(xosc.gate) i(vdd)", "run",
              "set filetype=binary", f"write {stem}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(parts):
    """Short-circuit Y matrix of the closed network at the four ports, real and imaginary parts apart."""
    lines = ["* phase_noise: port admittances of the closed network around the carrier"]
    lines += circuit(parts)
    lines += [".option sparse"]
    for index, node in enumerate(PORTS):
        lines += [f"Vport{index} drive{index} 0 dc 0 ac 0", f"Cport{index} drive{index} {node} 1"]
    lines += [".control", "op"]
    for index in range(len(PORTS)):
        lines += [f"alter vport{other} acmag={int(other == index)}" for other in range(len(PORTS))]
        lines += [f"ac lin {AC_POINTS} {AC_GHZ[0]}g {AC_GHZ[1]}g"]
        # latos.rawfile reads real plots only, so the parts go to a new real plot
        lines += ["let pn_f = real(frequency)"]
        for row in range(len(PORTS)):
            lines += [f"let pn_r{row} = real(i(vport{row}))", f"let pn_i{row} = imag(i(vport{row}))"]
        plot = "ac" + str(index + 1)
        lines += ["setplot new", f"let freq = {plot}.pn_f"]
        for row in range(len(PORTS)):
            lines += [f"let yr{row} = {plot}.pn_r{row}", f"let yi{row} = {plot}.pn_i{row}"]
        lines += ["setscale freq", "set filetype=binary",
                  f"write pn_port{index}.raw freq " + " ".join(f"yr{r} yi{r}" for r in range(len(PORTS)))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(parts, carrier):
    """Noise referred to Vser, in series with the motional branch, at the carrier.

    An isolated rppd of the feedback resistor's geometry, fed 1 uA, checks that the kit's
    poly resistor makes thermal noise in .noise: its noise at 1 MHz against 4kTR from its op.
    """
    lines = ["* phase_noise: noise of the closed network at its DC operating point"]
    lines += circuit(parts, series_ac=1)
    lines += [".option sparse",
              f"XRchk rchk 0 0 rppd {RPPD_CHECK}", "Ichk 0 rchk dc 1u ac 1",
              ".control", "op", "let pn_rchk = v(rchk) / 1u", "echo pn_rchk_ohm = $&pn_rchk",
              "noise v(rchk) ichk lin 1 1meg 1meg", "setplot noise1",
              "set filetype=binary", "write pn_rcheck.raw onoise_spectrum",
              # one point with a summary: noise2 holds each device's spectral density there
              f"noise v(m1,m2) vser lin 1 {carrier:.9g} {carrier:.9g} 1",
              "setplot noise2", "write pn_noise.raw inoise_spectrum onoise_spectrum",
              "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(parts):
    """Noise referred to Vser from 1 kHz to 1 GHz, with every device's share at every point."""
    lines = ["* phase_noise: low-frequency noise of the closed network at its DC operating point"]
    lines += circuit(parts, series_ac=1)
    lines += [".option sparse", ".control", "op",
              f"noise v(m1,m2) vser dec {SWEEP_PER_DECADE} {SWEEP_HZ[0]:g} {SWEEP_HZ[1]:g} 1",
              "setplot noise1", "set filetype=binary", "write pn_sweep.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def steady_state(parts, stem):
    """Motional current, power in Rx and carrier from the seeded transient's raw file."""
    _, _, work = signoff_files()
    wave = rawfile.read(work / f"{stem}.raw")
    time, current = wave["time"], wave["i(vser)"]
    powers = [parts["fbar.rx"] * measure.average(time, current ** 2, start * 1e-9, stop * 1e-9)
              for start, stop in WINDOWS_NS]
    last = [window * 1e-9 for window in WINDOWS_NS[-1]]
    amplitude = measure.peak_amplitude(time, current, *last)
    carrier, _ = measure.tone_fit(time, current, WINDOWS_NS[0][0] * 1e-9, last[1])
    swing = measure.peak_amplitude(time, wave["v(osc)"], *last)
    supply = -measure.average(time, wave["i(vdd)"], *last)
    drift = (powers[1] / powers[0] - 1) * 100
    return {"power": powers[1], "amplitude": amplitude, "carrier": carrier, "drift_pct": drift,
            "swing": swing, "supply": supply, "final_ma": envelope_limit(time, current) * 1e3}


def envelope_limit(time, current):
    """Where the motional current's envelope is heading: A + B exp(-t / tau) fitted from 50 ns on."""
    starts = np.arange(50e-9, TRAN_NS * 1e-9 - 5e-9 + 1e-12, 5e-9)
    stamps = starts + 2.5e-9
    peaks = np.array([measure.peak_amplitude(time, current, start, start + 5e-9) for start in starts])
    best = None
    for tau in np.geomspace(10e-9, 3e-6, 120):
        basis = np.column_stack([np.ones_like(stamps), np.exp(-(stamps - stamps[0]) / tau)])
        fit = np.linalg.lstsq(basis, peaks, rcond=None)[0]
        error = float(np.sum((basis @ fit - peaks) ** 2))
        if best is None or error < best[0]:
            best = (error, fit[0])
    return best[1]


def vector(table, name):
    """A vector that ngspice may have written as name, v(name) or i(name)."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in table:
            return table[key]
    fail(f"no vector {name} in a raw file")


def port_matrix():
    _, _, work = signoff_files()
    frequency, matrix = None, None
    for column in range(len(PORTS)):
        table = rawfile.read(work / f"pn_port{column}.raw")
        if frequency is None:
            frequency = table["freq"]
            matrix = np.zeros((len(frequency), len(PORTS), len(PORTS)), complex)
        elif not np.allclose(table["freq"], frequency):
            fail("the port sweeps differ in frequency")
        for row in range(len(PORTS)):
            # current into the node is minus the source's branch current
            matrix[:, row, column] = -(vector(table, f"yr{row}") + 1j * vector(table, f"yi{row}"))
    return frequency, matrix


def open_loop(frequency, matrix):
    """Zero-phase frequency, loaded Q and small-signal gain of the open loop.

    The inverter's transconductance is the non-reciprocal part of the closed network's Y,
    A = Y[osc, gate] - Y[gate, osc]. With it taken out, the rest Y_p is the network around
    the resonator loaded by everything on the chip (output conductance, feedback and pad
    resistors, bias, buffer). The loop gain is T = -A Z_p[gate, osc], and the loop oscillates
    where its phase is zero. QL = (w0 / 2) |dphi/dw| = (f0 / 2) |dphi/df| there (Razavi's
    open-loop Q), an estimate at the DC operating point.
    """
    gate, osc = PORTS.index("xosc.gate"), PORTS.index("osc")
    active = matrix[:, osc, gate] - matrix[:, gate, osc]
    passive = matrix.copy()
    passive[:, osc, gate] = matrix[:, gate, osc]
    impedance = np.linalg.inv(passive)
    loop = -active * impedance[:, gate, osc]
    phase = np.unwrap(np.angle(loop))
    turns = np.round(phase / (2 * np.pi))
    # zero crossings of phase - 2 pi k where the loop gain's real part is positive
    wrapped = phase - 2 * np.pi * turns
    edges = [k for k in range(len(frequency) - 1)
             if wrapped[k] * wrapped[k + 1] <= 0 and turns[k] == turns[k + 1] and loop[k].real > 0]
    if not edges:
        return None
    # the crossing where the loop can oscillate is the one with the largest gain (the other
    # lies at the network's antiresonance, where |T| is a few percent)
    k = max(edges, key=lambda edge: abs(loop[edge]))
    share = wrapped[k] / (wrapped[k] - wrapped[k + 1])
    carrier = frequency[k] + share * (frequency[k + 1] - frequency[k])
    # slope from a quadratic through the points around the crossing
    near = slice(max(k - 3, 0), min(k + 5, len(frequency)))
    fit = np.polyfit(frequency[near] - carrier, wrapped[near], 2)
    loaded_q = carrier / 2 * abs(fit[1])
    gain = abs(np.interp(carrier, frequency, np.abs(loop)))
    return carrier, loaded_q, gain


def series_loss(frequency, matrix, parts, carrier):
    """Loss resistance that the chip adds in series with the motional branch, gm taken out.

    A cross-check of QL: the motional branch sees Cp in parallel with the bondwires and the
    chip (the passive part Y_p at xi and xo, with the gate and osc nodes left internal).
    """
    gate, osc = PORTS.index("xosc.gate"), PORTS.index("osc")
    index = int(np.argmin(abs(frequency - carrier)))
    omega = 2 * np.pi * frequency[index]
    y = matrix[index].copy()
    y[osc, gate] = y[gate, osc]
    # take the resonator branch (bondwires, Cp and motional arm) out again
    motional = parts["fbar.rx"] + 1j * omega * parts["fbar.lx"] + 1 / (1j * omega * parts["fbar.cx"])
    branch = 1 / (2j * omega * parts["bondwire.l1"] + 1 / (1 / motional + 1j * omega * parts["fbar.cp"]))
    y[0, 0] -= branch
    y[1, 1] -= branch
    y[0, 1] += branch
    y[1, 0] += branch
    reduced = y[:2, :2] - y[:2, 2:] @ np.linalg.solve(y[2:, 2:], y[2:, :2])
    # impedance between xi and xo
    z_chip = (reduced[0, 0] + reduced[1, 1] + reduced[0, 1] + reduced[1, 0]) / np.linalg.det(reduced)
    outside = 1 / (1 / (z_chip + 2j * omega * parts["bondwire.l1"]) + 1j * omega * parts["fbar.cp"])
    return outside.real


def noise_figures(log, kelvin, parts):
    """Equivalent series noise in the motional branch at the carrier, and the per-device shares."""
    _, _, work = signoff_files()
    spectrum = rawfile.read(work / "pn_noise.raw")
    if len(spectrum["inoise_spectrum"]) != 1:
        fail("the noise run does not have its one point")
    # ngspice gives V/sqrt(Hz)
    series = float(spectrum["inoise_spectrum"][0]) ** 2
    total = float(spectrum["onoise_spectrum"][0]) ** 2
    check = rawfile.read(work / "pn_rcheck.raw")
    match = re.search(r"pn_rchk_ohm = ([-+0-9.eE]+)", log)
    if not match:
        fail("the rppd check's resistance was not printed")
    resistance = float(match[1])
    rppd_ratio = float(check["onoise_spectrum"][0]) ** 2 / (4 * BOLTZMANN * kelvin * resistance)

    # the per-device densities at the carrier, printed from noise2 (their names hold spaces,
    # which a raw file's header cannot carry)
    table = {}
    for name, value in re.findall(r"(?m)^onoise_(\S[^=\n]*?) = ([-+0-9.eE]+)\s*$", log):
        if name != "spectrum":
            table[name.strip()] = float(value) ** 2
    if not table or total <= 0:
        fail("the per-device noise table was not printed")
    names = list(table)
    # a mechanism's entry extends its device's name; sum the leaves for each device
    leaves = [name for name in names if not any(other != name and other.startswith(name + "_") for other in names)]
    devices = {}
    for leaf in leaves:
        owners = [name for name in names if name != leaf and leaf.startswith(name + "_")]
        device = min(owners, key=len) if owners else leaf
        devices[device] = devices.get(device, 0.0) + table[leaf]
    accounted = sum(devices.values()) / total
    rx_share = devices.get("rx", 0.0) / total
    rppd = {name: value / total for name, value in devices.items() if re.search(r"\.xr(fb|pi|po)\.", name)}
    return {"series": series, "rx_share": rx_share, "rppd": rppd, "devices": devices, "total": total, "table": table,
            "accounted": accounted, "rppd_ratio": rppd_ratio, "rppd_ohm": resistance}


def noise_columns(path):
    """Names and columns of a noise raw file, with the repeated names of a device's noise sources kept."""
    try:
        names, data = rawfile.read_columns(path)
    except rawfile.RawFileError as error:
        fail(str(error))
    if np.iscomplexobj(data):
        fail(f"{Path(path).name} is not a real raw file")
    return names, data


def flicker_figures(carrier_table, carrier_total):
    """1/f corner of the noise that reaches the resonator, from the low-frequency sweep.

    Each device's flicker over the white noise at the same place in the same device (the
    channel's, for a MOS) is a ratio that the network cannot change. Weighted by the share that
    the device's white source has of all the series noise at the carrier, the ratios add up to
    the excess over the white floor of the resonator's noise; the corner is where that excess
    is 1, so that the density is twice its floor. The series-referred spectrum itself is kept
    for comparison and for the plot.
    """
    _, _, work = signoff_files()
    names, data = noise_columns(work / "pn_sweep.raw")
    frequency = data[:, names.index("frequency")]
    density = {}
    for column, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            key = name[len("onoise_"):]
            density[key] = density.get(key, 0.0) + data[:, column] ** 2
    output = data[:, names.index("onoise_spectrum")] ** 2
    series = data[:, names.index("inoise_spectrum")] ** 2

    excess = np.zeros_like(frequency)
    devices = []
    for key in density:
        for flicker, partners in COLOCATED.items():
            device, _, mechanism = key.rpartition("_")
            if mechanism != flicker:
                continue
            white = sum(density.get(f"{device}_{partner}", 0.0) for partner in partners)
            weight = sum(carrier_table.get(f"{device}_{partner}", 0.0) for partner in partners) / carrier_total
            if not np.all(white > 0):
                continue
            ratio = density[key] / white
            excess += weight * ratio
            devices.append((device, weight, float(np.median(ratio * frequency))))
    if not devices:
        fail("the sweep holds no flicker source")
    try:
        corner = flicker_corner(frequency, excess)
    except ValueError:
        fail(f"the excess over the white floor does not fall through 1 between "
             f"{SWEEP_HZ[0]:g} and {SWEEP_HZ[1]:g} Hz")
    slope = np.polyfit(np.log10(frequency), np.log10(excess), 1)[0]

    # the feedback resistor's share of the series-referred spectrum, the part that a corner
    # read off that spectrum would take for flicker
    feedback = sum(value for key, value in density.items() if ".xrfb." in key and "_" not in key)
    with open(work / "pn_lowfreq.csv", "w") as handle:
        handle.write("# low-frequency noise in series with the motional branch, phase_noise bench\n")
        handle.write("# series_v2_hz is ngspice's input noise, which reads low where the gain to v(m1,m2) "
                     "is under 1e-10 (below about 30 kHz)\n")
        handle.write("frequency_hz,series_v2_hz,feedback_share,resonator_excess\n")
        for row in zip(frequency, series, feedback / output, excess):
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    index = int(np.argmin(abs(np.log(frequency / 1e5))))
    return {"corner": corner, "slope": slope, "devices": devices,
            "series_100khz": float(series[index]), "feedback_100khz": float(feedback[index] / output[index])}


def main():
    _, _, work = signoff_files()
    stale = ["pn_tran.raw", "pn_tran2.raw", "pn_noise.raw", "pn_rcheck.raw", "pn_sweep.raw", "pn_lowfreq.csv"]
    for name in stale + [f"pn_port{k}.raw" for k in range(len(PORTS))]:
        (work / name).unlink(missing_ok=True)
    parts = offchip()
    kelvin = temperature() + 273.15

    # the long transient runs beside the small-signal decks (two ngspice processes at most)
    tran = run("pn_tran.sp", tran_deck(parts, KICK_MA, "pn_tran"))
    try:
        return figures_from(parts, kelvin, tran)
    finally:
        if tran.poll() is None:
            tran.kill()
            tran.wait()


def no_carrier(reason):
    """An oscillator that does not run has no carrier and no phase noise to estimate."""
    fail(f"no carrier: {reason}")


def figures_from(parts, kelvin, tran):
    _, _, work = signoff_files()
    ac = run("pn_ac.sp", ac_deck(parts))
    finish(ac, "pn_ac.sp", [f"pn_port{k}.raw" for k in range(len(PORTS))])
    frequency, matrix = port_matrix()
    found = open_loop(frequency, matrix)
    if found is None:
        return no_carrier(f"the open loop has no zero-phase point from {AC_GHZ[0]} to {AC_GHZ[1]} GHz")
    loop_f0, loaded_q, gain = found
    if gain < 1:
        return no_carrier(f"the small-signal loop gain is {gain:.3f} at its zero phase "
                          f"({loop_f0 / 1e9:.4f} GHz), so the oscillator cannot start")
    chip_loss = series_loss(frequency, matrix, parts, loop_f0)
    # the chip's noise is broadband around the carrier, so the open loop's f0 serves for it
    noise = run("pn_noise.sp", noise_deck(parts, loop_f0))
    noise_log = finish(noise, "pn_noise.sp", ["pn_noise.raw", "pn_rcheck.raw"])
    sweep = run("pn_sweep.sp", sweep_deck(parts))
    sweep_log = finish(sweep, "pn_sweep.sp", ["pn_sweep.raw"])
    for log in (noise_log, sweep_log):
        if re.search(r"(?i)using klu", log) or not re.search(r"(?i)using sparse", log):
            fail("a noise deck did not run on the Sparse solver")
    finish(tran, "pn_tran.sp", ["pn_tran.raw"])

    state = steady_state(parts, "pn_tran")
    if abs(state["drift_pct"]) > RESEED_PCT:
        # the seed was far from this circuit's current: start again from where the envelope heads
        if state["final_ma"] < 0.05 * KICK_MA:
            return no_carrier(f"the oscillation dies out (its envelope heads for {state['final_ma']:.3f} mA)")
        print(f"# reseeded at {state['final_ma']:.3f} mA after the first run moved {state['drift_pct']:+.2f}%")
        again = run("pn_tran2.sp", tran_deck(parts, state["final_ma"], "pn_tran2"))
        finish(again, "pn_tran2.sp", ["pn_tran2.raw"])
        state = steady_state(parts, "pn_tran2")
    figures = noise_figures(noise_log, kelvin, parts)
    if abs(state["drift_pct"]) > SETTLE_LIMIT_PCT:
        fail(f"the steady state moved {state['drift_pct']:.2f}% between its last two windows")
    if figures["rppd_ratio"] < 0.5:
        fail(f"the rppd makes {figures['rppd_ratio']:.2f} of its 4kTR noise in .noise")
    if not 0.95 < figures["accounted"] < 1.05:
        fail(f"the per-device table sums to {figures['accounted']:.3f} of the total")

    rx, lx = parts["fbar.rx"], parts["fbar.lx"]
    temp_c = kelvin - 273.15
    # the carrier is the steady state's (trapezoidal steps of 10 ps read it about 0.2% low)
    carrier = state["carrier"]
    unloaded_q = 2 * np.pi * carrier * lx / rx
    series = figures["series"]
    # F against Rx alone: total series noise at the resonator's port over 4kT Rx (estimate)
    noise_factor_rx = series / (4 * BOLTZMANN * kelvin * rx)
    noise_factor_table = 1 / figures["rx_share"] if figures["rx_share"] > 0 else float("inf")
    noise_factor, signal_power, loaded_r = leeson_loaded(series, state["power"], loaded_q, carrier,
                                                            lx, rx, temp_c)

    flicker = flicker_figures(figures["table"], figures["total"])
    corner = flicker["corner"]

    def at(offset, flicker_hz=corner):
        """Leeson estimate of L(offset) in dBc/Hz, with the flicker factor unless told 0."""
        return leeson_dbc(offset, carrier, loaded_q, noise_factor, signal_power, temp_c, flicker_hz)

    with open(work / "phase_noise.csv", "w") as handle:
        handle.write("# Leeson estimate of L(df), phase_noise bench (an estimate, not a simulated spectrum)\n")
        handle.write(f"# flicker corner {corner:.6g} Hz; below_corner marks offsets under it\n")
        handle.write("offset_hz,l_dbc_hz,l_white_dbc_hz,below_corner\n")
        for offset in np.logspace(4, 8, 41):
            handle.write(f"{offset:.6g},{at(offset):.3f},{at(offset, 0):.3f},{int(offset < corner)}\n")

    # comment lines, then the figures; every figure below is an estimate (Leeson's model on a
    # small-signal F, QL and flicker corner and a transient's carrier power), none a simulated spectrum
    print(f"# steady state: Im {state['amplitude'] * 1e3:.3f} mA peak, osc swing "
          f"{state['swing'] * 1e3:.1f} mV, supply {state['supply'] * 1e3:.3f} mA, "
          f"power moved {state['drift_pct']:+.3f}% between the last two windows")
    print(f"# open loop (small signal): zero phase at {loop_f0 / 1e9:.4f} GHz with |T| {gain:.2f}; "
          f"chip series loss {chip_loss:.2f} ohm there, so w0 Lx / (Rx + loss) = "
          f"{2 * np.pi * loop_f0 * lx / (rx + chip_loss):.0f}; R_loaded = w0 Lx / QL = {loaded_r:.2f} ohm")
    print(f"# rppd check: {RPPD_CHECK} reads {figures['rppd_ohm']:.0f} ohm and makes "
          f"{figures['rppd_ratio']:.3f} of 4kTR at 1 MHz in .noise")
    top = sorted(figures["devices"].items(), key=lambda item: -item[1])[:8]
    print("# series noise at the carrier, shares: "
          + ", ".join(f"{name} {value / figures['total'] * 100:.1f}%" for name, value in top))
    print("# rppd shares: " + ", ".join(f"{name} {value * 100:.2f}%"
                                       for name, value in sorted(figures["rppd"].items())))
    print(f"# series noise at 100 kHz: {10 * np.log10(flicker['series_100khz'] / series):.1f} dB above the "
          f"carrier's, {flicker['feedback_100khz'] * 100:.1f}% of it from the feedback resistor")
    leading = sorted(flicker["devices"], key=lambda item: -item[1] * item[2])[:5]
    print("# 1/f corners of the channel noise (weight at the carrier): "
          + ", ".join(f"{name} {fc / 1e6:.2f} MHz ({weight * 100:.1f}%)" for name, weight, fc in leading))
    print(f"# resonator's excess over its white floor falls as f^{flicker['slope']:.3f} over the sweep")
    print(f"carrier_ghz = {carrier / 1e9:.5f}")
    print(f"loop_zero_phase_ghz = {loop_f0 / 1e9:.5f}")
    print(f"motional_ma = {state['amplitude'] * 1e3:.3f}")
    print(f"resonator_power_uw = {state['power'] * 1e6:.2f}")
    print(f"signal_power_uw = {signal_power * 1e6:.2f}")
    print(f"settle_drift_pct = {state['drift_pct']:.4f}")
    print(f"loaded_q = {loaded_q:.1f}")
    print(f"unloaded_q = {unloaded_q:.1f}")
    print(f"noise_factor_rx = {noise_factor_rx:.3f}")
    print(f"noise_factor_rx_table = {noise_factor_table:.3f}")
    print(f"noise_factor = {noise_factor:.3f}")
    print(f"rppd_noise_ratio = {figures['rppd_ratio']:.3f}")
    print(f"rppd_noise_share_pct = {sum(figures['rppd'].values()) * 100:.3f}")
    print(f"flicker_corner_hz = {corner:.4g}")
    for offset, label in OFFSETS:
        print(f"pn_{label}_dbc = {at(offset):.2f}")
    for offset, label in OFFSETS:
        print(f"pn_{label}_white_dbc = {at(offset, 0):.2f}")
    for offset, label in OFFSETS:
        print(f"pn_{label}_flagged = {int(offset < corner)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        fail(str(error))
