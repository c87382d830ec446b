#!/usr/bin/env python3
"""Step of the bank per code: the tank's admittance at the carrier over the 16 codes, as the climb sees it."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
from latos import rawfile, spice  # noqa: E402
from latos.spice import signoff_files  # noqa: E402
import series_resistance  # noqa: E402

FREQUENCY = 2.48e9
CODES = 16
OMEGA = 2 * np.pi * FREQUENCY


def deck(header, netlist):
    supply = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    lines = [
        "* bank_step: tank admittance per code, buffer on, detector on as in the climb",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/models/offchip.spice",
        "Vdd vdd 0 {vdd}",
        # bias reference as in core_sweep, so that the bench runs on the drawn core alone
        "Iref vdd ibias 10u",
        "Xref ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        "Ven en 0 {vdd}",
        "Von on 0 {vdd}",
        "Vosc osc_src 0 dc 0.4",
        "Rosc osc_src osc 100",
        "Xbuf osc tank en ibias vdd 0 tuned_buffer",
        "Xbank tank b3 b2 b1 b0 vdd 0 cap_bank",
        "Xdet tank env on ibias vdd 0 env_detector",
        "XCWenv env 0 cparasitic c=15f",
        "Xcoil tank vdd tank_coil",
        "Xpa tank vdd pa_input",
        "Iprobe 0 tank dc 0 ac 1",
        *[f"Vb{bit} b{bit} 0 dc 0" for bit in range(4)],
        ".control",
        "set filetype=binary",
    ]
    for code in range(CODES):
        for bit in range(4):
            lines.append(f"alter vb{bit} dc = {supply if (code >> bit) & 1 else 0}")
        lines += [f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}", f"write bank_code{code}.raw v(tank)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def admittances(folder):
    values = []
    for code in range(CODES):
        wave = rawfile.read(folder / f"bank_code{code}.raw")
        frequency = wave["frequency"].real
        if len(frequency) != 1 or abs(frequency[0] - FREQUENCY) > 1.0:
            raise SystemExit(f"bank_step: code {code} was not simulated at {FREQUENCY:.4g} Hz")
        values.append(1.0 / wave["v(tank)"][0])
    return np.array(values)


def steps(admittance):
    """Steps in susceptance over the conductance at resonance, and the code where B crosses zero."""
    susceptance, conductance = admittance.imag, admittance.real
    rising = np.nonzero((susceptance[:-1] <= 0) & (susceptance[1:] > 0))[0]
    if len(rising):
        low = rising[0]
        share = -susceptance[low] / (susceptance[low + 1] - susceptance[low])
        resonance = low + share
        tank_g = conductance[low] + share * (conductance[low + 1] - conductance[low])
    else:
        resonance = float(np.argmin(abs(susceptance)))
        tank_g = conductance[int(resonance)]
    step = np.diff(susceptance)
    return step / tank_g, step / OMEGA, resonance, tank_g


def main():
    header, netlist, folder = signoff_files()
    spice.run(folder, "bank_step.sp", deck(header, netlist), [f"bank_code{code}.raw" for code in range(CODES)])
    admittance = admittances(folder)
    x, capacitance, resonance, tank_g = steps(admittance)

    for code in range(CODES - 1):
        print(f"step_{code}_{code + 1}_ff = {capacitance[code] * 1e15:.2f}")
        print(f"x_{code}_{code + 1} = {x[code]:.4f}")
    mean = capacitance.mean()
    print(f"resonance_code = {resonance:.2f}")
    print(f"tank_ohm = {1 / tank_g:.1f}")
    print(f"mean_step_ff = {mean * 1e15:.2f}")
    print(f"min_step_ff = {capacitance.min() * 1e15:.2f}")
    print(f"max_step_ff = {capacitance.max() * 1e15:.2f}")
    print(f"dnl_max = {capacitance.max() / mean - 1:.4f}")
    print(f"dnl_min = {capacitance.min() / mean - 1:.4f}")
    print(f"min_step_x = {x.min():.4f}")

    # wiring resistance that the capacitance-only extraction leaves out
    layout = ROOT / "build/gds/cap_bank.gds"
    for row in series_resistance.slices(layout, series_resistance.corner_variant()):
        print(f"r_slice{row['position']}_bit{row['bit']}_ohm = {row['total']:.2f}")


if __name__ == "__main__":
    main()
