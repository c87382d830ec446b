"""Block simulations that give the model its parameters at the corner signoff runs."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from latos import measure, model, rawfile, spice  # noqa: E402
from latos.spice import signoff_files  # noqa: E402
import series_resistance  # noqa: E402

CARRIER = 2.4718e9
HARMONICS = 3
COIL_HENRY = 5e-9
BANK_LAYOUT = ROOT / "build/gds/cap_bank.gds"
BANK_SLICES = 15

# The source resistance stands for the oscillator's core node, whose C2 is near 90 ohm at the carrier.
OSC_SOURCE_OHM = 100

# Each code's large-signal run holds the code for LARGE_DWELL and fits its last LARGE_FIT. The
# tank's amplitude is settled within 0.02% 20 ns after a code change in model_fit's core run.
LARGE_SETTLE = 50e-9
LARGE_DWELL = 30e-9
LARGE_FIT = 8e-9

# drives around the oscillator's swing, for the buffer's current against drive
DRIVE_SCALES = (0.85, 1.0, 1.15)
DRIVE_SETTLE = 16e-9
DRIVE_FIT = 4e-9

class BlockError(spice.SpiceError):
    pass


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def oscillator_swing():
    """Swing at osc in the oscillator's steady state at this corner, trim 8, the buffer as its load.

    The phase_noise bench's seeded transient reaches it in 250 ns: the motional current starts
    near its final value, and a run that still moves is run again from where its envelope heads.
    """
    import phase_noise
    from osc_loop import offchip

    parts = offchip()
    seed = phase_noise.KICK_MA
    _, _, work = signoff_files()
    for attempt in range(2):
        stem = f"osc_tran{attempt}"
        spice.run(work, f"{stem}.sp", phase_noise.tran_deck(parts, seed, stem), [f"{stem}.raw"])
        state = phase_noise.steady_state(parts, stem)
        if abs(state["drift_pct"]) <= phase_noise.RESEED_PCT:
            return state["swing"]
        seed = state["final_ma"]
    if abs(state["drift_pct"]) > phase_noise.SETTLE_LIMIT_PCT:
        raise BlockError(f"the oscillator's power still moves {state['drift_pct']:.2f}% at the end of its run")
    return state["swing"]


def standard_cells(lines, netlist):
    """The kit's subcircuits of the standard cells a deck uses and the cell netlist lacks."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    defined = set(re.findall(r"(?mi)^\.subckt\s+(\S+)", netlist.read_text()))
    used = {word for line in lines if line[:1].lower() == "x" for word in line.split() if word.startswith("sg13g2_")}
    cells = []
    for name in sorted(used - defined):
        found = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", library.read_text())
        if not found:
            raise BlockError(f"standard cell {name} is not in {library}")
        cells.append(found.group(0))
    return cells


def netlist_with_cells(netlist, decks):
    """A copy of the cell netlist in the run folder, with the standard cells that decks use and it lacks."""
    _, _, work = signoff_files()
    lines = [line for deck in decks for line in Path(deck).read_text().splitlines()]
    copy = work / "cells_and_standard.spice"
    copy.write_text(netlist.read_text() + "\n" + "\n".join(standard_cells(lines, netlist)) + "\n")
    return copy


def run_ngspice(name, lines, outputs):
    """Write a deck into the run folder, run it on one thread and insist on every output."""
    header, netlist, work = signoff_files()
    deck = [f"* {name}", f".include {header}", f".include {netlist}", f".include {ROOT}/models/offchip.spice"]
    deck += standard_cells(lines, netlist)
    spice.run(work, f"{name}.sp", "\n".join(deck + lines + [".end"]) + "\n", outputs)
    return [work / output for output in outputs]


def bias_lines():
    return ["Vdd vdd 0 {vdd}", "Iref vdd ibias 10u", "Xbias ibias 0 bias_ref"]


def code_lines(code):
    """Bank bits through the logic's buffers, as the calibrator drives them."""
    lines = []
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines += [f"Vb{bit} s{bit} 0 dc {level}", f"Xd{bit} b{bit} s{bit} vdd 0 sg13g2_buf_1"]
    return lines


def detector_lines(detector_on):
    """The envelope detector on the tank, powered as in the climb or down as after it."""
    level = "{vdd}" if detector_on else "0"
    return [f"Von on 0 dc {level}", "Xdet tank env on ibias vdd 0 env_detector", "XCWenv env 0 cparasitic c=15f"]


def static_code_lines():
    """Bank bits for an operating-point loop that alters the sources code by code."""
    return [f"Vb{bit} b{bit} 0 dc 0" for bit in range(4)]


def tank_admittances(detector_on):
    """Small-signal admittance at the tank node, codes 0 to 15, at the carrier and its harmonics.

    The buffer is enabled at its operating point, the bank holds the code, the detector is on
    or off, and the off-chip coil and PA input are in place. Returns an array [code, harmonic]
    of complex siemens. The operating point stands for the swing: a forced 0.4 V swing moved the
    peak by a tenth of a code at tt.
    """
    state = "on" if detector_on else "off"
    lines = bias_lines() + static_code_lines() + [
        "Ven en 0 {vdd}",
        "Vosc osc_src 0 dc 0.4", f"Rosc osc_src osc {OSC_SOURCE_OHM}",
        "Xbuf osc tank en ibias vdd 0 tuned_buffer",
        "Xbank tank b3 b2 b1 b0 vdd 0 cap_bank",
        *detector_lines(detector_on),
        "Xcoil tank vdd tank_coil", "Xpa tank vdd pa_input",
        "Iprobe 0 tank dc 0 ac 1",
        ".control", "set wr_singlescale",
    ]
    for code in range(model.CODES):
        for bit in range(4):
            lines.append(f"alter vb{bit} dc = {supply() if (code >> bit) & 1 else 0}")
        lines += [f"ac lin {HARMONICS} {CARRIER} {HARMONICS * CARRIER}", f"wrdata tank_{state}_code{code}.txt v(tank)"]
    lines += [".endc"]
    files = run_ngspice(f"tank_ac_{state}", lines, [f"tank_{state}_code{code}.txt" for code in range(model.CODES)])

    admittance = np.zeros((model.CODES, HARMONICS), complex)
    for code, path in enumerate(files):
        data = np.loadtxt(path, ndmin=2)
        if data.shape != (HARMONICS, 3):
            raise BlockError(f"{path.name}: {data.shape} values, expected {HARMONICS} frequencies")
        admittance[code] = 1.0 / (data[:, 1] + 1j * data[:, 2])
    return admittance


def slice_admittances():
    """One bank slice's admittance at the tank per harmonic, switch on and switch off.

    The bank alone is driven from the tank node at its DC level, all bits on and then all off,
    and each total is shared over the 15 slices. The tank plate's own wiring capacitance is
    shared with them, which counts it as passing through the slices' wiring too.
    """
    lines = ["Vdd vdd 0 {vdd}", *static_code_lines(), "Xbank tank b3 b2 b1 b0 vdd 0 cap_bank",
             "Vtank tank 0 dc {vdd} ac 1", ".control", "set wr_singlescale"]
    for state, level in (("on", supply()), ("off", 0)):
        lines += [f"alter vb{bit} dc = {level}" for bit in range(4)]
        lines += [f"ac lin {HARMONICS} {CARRIER} {HARMONICS * CARRIER}", f"wrdata slices_{state}.txt i(vtank)"]
    lines += [".endc"]
    files = run_ngspice("slices_ac", lines, ["slices_on.txt", "slices_off.txt"])
    admittances = []
    for path in files:
        data = np.loadtxt(path, ndmin=2)
        if data.shape != (HARMONICS, 3):
            raise BlockError(f"{path.name}: {data.shape} values, expected {HARMONICS} frequencies")
        # the source's current flows out of its positive node into the bank
        admittances.append(-(data[:, 1] + 1j * data[:, 2]) / BANK_SLICES)
    return admittances


def slice_resistances():
    """Series resistance of each slice's RF path, bit by bit, from the drawn bank at this corner's sheet resistances."""
    rows = series_resistance.slices(BANK_LAYOUT, series_resistance.corner_variant())
    resistances = [[row["total"] for row in rows if row["bit"] == bit] for bit in range(4)]
    if [len(values) for values in resistances] != [2 ** bit for bit in range(4)]:
        raise BlockError(f"slices per bit {[len(values) for values in resistances]} in {BANK_LAYOUT}")
    return resistances


def bank_wiring():
    """The tank's admittance change per code and harmonic from the bank's wiring resistance.

    The extraction carries the bank's wiring capacitance only, so its series resistance is
    estimated from the layout and put in series with each slice here.
    """
    slice_on, slice_off = slice_admittances()
    return model.slice_wiring(slice_on, slice_off, slice_resistances())


def buffer_currents(swing):
    """Harmonic currents of the buffer into a tank held at its DC level, at drives around a swing.

    The drive steps through DRIVE_SCALES times the swing, each held long enough for the gate's
    bias RC to settle under the class AB rectification. Returns (drives, currents[drive, harmonic]).
    """
    drives = [scale * swing for scale in DRIVE_SCALES]
    points = ["0 0"]
    for index, drive in enumerate(drives):
        start = index * DRIVE_SETTLE
        points += [f"{start + 0.2e-9:.4g} {drive:.4g}", f"{start + DRIVE_SETTLE:.4g} {drive:.4g}"]
    stop = len(drives) * DRIVE_SETTLE
    lines = bias_lines() + [
        "Ven en 0 {vdd}",
        f"Vamp amp 0 pwl({' '.join(points)})",
        f"Bosc osc_src 0 V = 0.4 + v(amp) * sin(2 * pi * {CARRIER} * time)",
        f"Rosc osc_src osc {OSC_SOURCE_OHM}",
        "Xbuf osc tank en ibias vdd 0 tuned_buffer",
        "Vclamp tank vdd 0",
        f".tran 2p {stop:.4g} 0 2p",
        ".control", "save i(vclamp) v(osc)", "run", "set filetype=binary", "write buffer.raw", ".endc",
    ]
    (path,) = run_ngspice("buffer_tran", lines, ["buffer.raw"])
    wave = rawfile.read(path)
    time, current = wave["time"], wave["i(vclamp)"]

    # current out of the clamp is the current the buffer sinks from the tank
    currents = []
    for index in range(len(drives)):
        stop = (index + 1) * DRIVE_SETTLE
        currents.append(-measure.harmonic_phasors(time, current, stop - DRIVE_FIT, stop, CARRIER, HARMONICS))
    return np.asarray(drives), np.asarray(currents)


def detector_gain(phasors, step=0.03):
    """Envelope change over positive-peak change for the tank waveform of the given phasors.

    The detector sees the waveform from a 40 ohm source (the tank's impedance near its second
    harmonic), settles on it, then on the same shape 3% larger.
    """
    terms = " + ".join(f"{abs(value):.6g} * cos({order} * 2 * pi * {CARRIER} * time + {np.angle(value):.6g})"
                       for order, value in enumerate(phasors, start=1))
    settle, after = 240e-9, 100e-9
    lines = bias_lines() + [
        "Von on 0 {vdd}",
        f"Vscale scale 0 pwl(0 0 20n 1 {settle:.4g} 1 {settle + 1e-9:.4g} {1 + step})",
        f"Btank tanksrc 0 V = v(vdd) + v(scale) * ({terms})",
        "Rtank tanksrc tank 40",
        "Xdet tank env on ibias vdd 0 env_detector",
        "XCWenv env 0 cparasitic c=15f",
        f".tran 10p {settle + after:.4g} 0 10p",
        ".control", "save v(env) v(tank)", "run", "set filetype=binary", "write detector.raw", ".endc",
    ]
    (path,) = run_ngspice("detector_tran", lines, ["detector.raw"])
    wave = rawfile.read(path)
    period = 1.0 / CARRIER
    before = measure.average(wave["time"], wave["v(env)"], settle - 20 * period, settle)
    later = measure.average(wave["time"], wave["v(env)"], settle + after - 20 * period, settle + after)
    return (later - before) / (step * model.positive_peak(phasors))


def tank_phasors(admittance, drives, currents, swing):
    """Model tank voltage per code: the buffer's current at the oscillator's swing into each code's tank."""
    current = model.buffer_current(swing, drives, currents)
    return np.asarray([model.tank_voltage(current, 1.0 / admittance[code]) for code in range(model.CODES)])


def model_tank(swing, detector_on=False, buffer=None, admittance=None):
    """Everything the tank model needs at this corner: per-code phasors, amplitudes and detunings.

    The buffer's currents and the tank's admittances are simulated here unless they are given.
    """
    drives, currents = buffer if buffer is not None else buffer_currents(swing)
    if admittance is None:
        admittance = tank_admittances(detector_on)
    phasors = tank_phasors(admittance, drives, currents, swing)
    return {
        "swing": swing,
        "admittance": admittance,
        "drives": drives,
        "currents": currents,
        "phasors": phasors,
        "amplitudes": np.asarray([model.amplitude(value) for value in phasors]),
        "detuning": model.detuning(admittance[:, 0]),
    }


def buffer_admittance():
    """Small-signal admittance of the buffer alone at the tank node, at its operating point, per harmonic."""
    lines = bias_lines() + [
        "Ven en 0 {vdd}", "Vosc osc_src 0 dc 0.4", f"Rosc osc_src osc {OSC_SOURCE_OHM}",
        "Xbuf osc tank en ibias vdd 0 tuned_buffer", "Vtank tank 0 dc {vdd} ac 1",
        ".control", "set wr_singlescale", f"ac lin {HARMONICS} {CARRIER} {HARMONICS * CARRIER}",
        "wrdata buffer_ac.txt i(vtank)", ".endc",
    ]
    (path,) = run_ngspice("buffer_ac", lines, ["buffer_ac.txt"])
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (HARMONICS, 3):
        raise BlockError(f"{path.name}: {data.shape} values, expected {HARMONICS} frequencies")
    # the source's current flows out of its positive node into the buffer
    return -(data[:, 1] + 1j * data[:, 2])


def waveform_source(phasors, start, dwell):
    """A source line holding the tank node at the supply plus each code's waveform in turn, from start, dwell each."""
    lines, terms = [], []
    for order in range(HARMONICS):
        for part, name in ((np.real, "re"), (np.imag, "im")):
            points = [f"0 {part(phasors[0][order]):.6g}"]
            for code in range(1, model.CODES):
                edge = start + code * dwell
                points += [f"{edge - 0.5e-9:.6g} {part(phasors[code - 1][order]):.6g}",
                           f"{edge + 0.5e-9:.6g} {part(phasors[code][order]):.6g}"]
            lines.append(f"V{name}{order} {name}{order} 0 pwl({' '.join(points)})")
        omega = f"2 * pi * {(order + 1) * CARRIER}"
        terms.append(f"v(re{order}) * cos({omega} * time) - v(im{order}) * sin({omega} * time)")
    return lines + [f"Bwave wave 0 V = v(vdd) + {' + '.join(terms)}"]


def tank_admittances_large(phasors, detector_on=True):
    """Admittance at the tank node of everything but the buffer, codes 0 to 15, each under its own waveform.

    The bank, the detector, the coil and the PA input are driven from an ideal source that holds
    the tank at the supply plus the waveform of each code's phasors, the codes stepped in one run
    as the calibrator's buffers drive them. Returns an array [code, harmonic] of complex siemens:
    the current into the network over the voltage, harmonic by harmonic.
    """
    stop = LARGE_SETTLE + model.CODES * LARGE_DWELL
    lines = bias_lines() + waveform_source(phasors, LARGE_SETTLE, LARGE_DWELL) + [
        "Vprobe wave tank 0",
        "Xbank tank b3 b2 b1 b0 vdd 0 cap_bank",
        *detector_lines(detector_on),
        "Xcoil tank vdd tank_coil", "Xpa tank vdd pa_input",
    ]
    for bit in range(4):
        width = LARGE_DWELL * 2 ** bit
        delay = LARGE_SETTLE + width + bit * 50e-12
        lines += [f"Vb{bit} s{bit} 0 pulse(0 {{vdd}} {delay:.6g} 0.2n 0.2n {width - 0.2e-9:.6g} {2 * width:.6g})",
                  f"Xd{bit} b{bit} s{bit} vdd 0 sg13g2_buf_1"]
    lines += [
        f".tran 10p {stop:.6g} 0 10p",
        ".control", "save i(vprobe) v(tank) v(b0) v(b1) v(b2) v(b3)", "run", "set filetype=binary",
        "write tank_large.raw", ".endc",
    ]
    (path,) = run_ngspice(f"tank_large_{'on' if detector_on else 'off'}", lines, ["tank_large.raw"])
    wave = rawfile.read(path)
    time = wave["time"]
    half = 0.5 * supply()
    admittance = np.zeros((model.CODES, HARMONICS), complex)
    for code in range(model.CODES):
        end = LARGE_SETTLE + (code + 1) * LARGE_DWELL - 1e-9
        middle = np.searchsorted(time, end - LARGE_FIT)
        held = sum(1 << bit for bit in range(4) if wave[f"v(b{bit})"][middle] > half)
        if held != code:
            raise BlockError(f"code {held} in the large-signal window of code {code}")
        current = measure.harmonic_phasors(time, wave["i(vprobe)"], end - LARGE_FIT, end, CARRIER, HARMONICS)
        voltage = measure.harmonic_phasors(time, wave["v(tank)"], end - LARGE_FIT, end, CARRIER, HARMONICS)
        admittance[code] = current / voltage
    return admittance


def large_signal_tanks(swing, buffer, admittance_off, admittance_on):
    """The tank after calibration (detector off) and during the climb (on), with the rest of the tank under swing.

    The small-signal tank with the detector on gives each code's waveform, under which the bank,
    detector, coil and PA input are measured again (tank_admittances_large). The buffer keeps its
    small-signal admittance. The detector-off tank takes the same change from small to large
    signal, which puts the detector's own share at its small-signal value there. Both tanks get
    the bank's wiring resistance (bank_wiring), which no extracted netlist holds.
    """
    wiring = bank_wiring()
    small = model_tank(swing, True, buffer, admittance_on + wiring)
    rest = tank_admittances_large(small["phasors"]) + wiring
    own = buffer_admittance()
    change = rest + own - (admittance_on + wiring)
    after = model_tank(swing, False, buffer, admittance_off + wiring + change)
    during = model_tank(swing, True, buffer, rest + own)
    after["wiring"] = during["wiring"] = wiring
    return after, during

