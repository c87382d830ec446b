#!/usr/bin/env python3
"""Sizes of pierce_osc from the gm/ID tables."""
import math

from gmid_table import at_gm_id

CORNERS = {"tt": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}
FREQUENCY = 2.48e9

# start-up transconductance of the inverter, both devices together
GM_STARTUP = 14e-3
GM_ID = 15.0
NMOS_L, PMOS_L = 0.25, 0.18
FINGER_UM = 5.0

# starving source and its mirror
REFERENCE = 20e-6
SOURCE_L = 0.5
SOURCE_GM_ID = 20.0
MIRROR_FINGER_UM = 4.0

# cap_cmim: area and fringe capacitance at the typical corner
CMIM_AREA_FF = 1.5
CMIM_EDGE_FF = 0.04

# the switches' off capacitance takes about a fifth of each drawn step
TRIM_NOMINAL_FF = 25.0

# rppd: sheet resistance and the resistance of both heads, in ohm um
RPPD_SHEET = 260.0
RPPD_HEADS = 70.0
DIFFUSION_UM = 0.3


def fingers(width, finger):
    count = max(1, round(width / finger))
    return count, count * finger


def junctions(width, count):
    """Drain and source areas and perimeters for `count` fingers with shared diffusions."""
    finger = width / count
    drains = count // 2 if count % 2 == 0 else (count + 1) // 2
    sources = count + 1 - drains
    strip = lambda strips: (strips * finger * DIFFUSION_UM, strips * 2 * (finger + DIFFUSION_UM))
    (ad, pd), (source_area, ps) = strip(drains), strip(sources)
    return f"as={source_area:.3g}p ad={ad:.3g}p ps={ps:.4g}u pd={pd:.4g}u"


def cmim_side(capacitance_ff):
    """Side of a square cap_cmim in um, fringe included."""
    a, b = CMIM_AREA_FF, 4 * CMIM_EDGE_FF
    return (-b + math.sqrt(b * b + 4 * a * capacitance_ff)) / (2 * a)


def rppd_length(resistance, width):
    return (resistance * width - RPPD_HEADS) / RPPD_SHEET


def inverter():
    nmos, pmos = at_gm_id("nmos", NMOS_L, GM_ID), at_gm_id("pmos", PMOS_L, GM_ID)
    current = GM_STARTUP / (2 * GM_ID)
    n_count, n_width = fingers(current / nmos["id_per_um"], FINGER_UM)
    p_count, p_width = fingers(current / pmos["id_per_um"], FINGER_UM)
    print("Inverter")
    print(f"  current {current * 1e3:.3f} mA for {GM_STARTUP * 1e3:.0f} mS at gm/ID {GM_ID:g} each")
    print(f"  XMn w={n_width:g}u l={NMOS_L}u ng={n_count} {junctions(n_width, n_count)}")
    print(f"  XMp w={p_width:g}u l={PMOS_L}u ng={p_count} {junctions(p_width, p_count)}")
    print("  corner      vgs_n  vsg_p  stack  headroom  gm/ID_n gm/ID_p  fT_n  fT_p (GHz)")
    for corner, vdd in CORNERS.items():
        n = at_gm_id_density("nmos", NMOS_L, current / n_width, corner)
        p = at_gm_id_density("pmos", PMOS_L, current / p_width, corner)
        stack = n["vgs"] + p["vgs"]
        print(f"  {corner:10s} {n['vgs']:6.3f} {p['vgs']:6.3f} {stack:6.3f} {vdd - stack:8.3f}"
              f"  {n['gm_id']:7.1f} {p['gm_id']:7.1f} {n['ft_ghz']:5.1f} {p['ft_ghz']:5.1f}")
    return current


def at_gm_id_density(device, length, density, corner):
    """The table row of one length at a drain current per um of width (A/um), by bisection on gm/ID."""
    low, high = 5.0, 25.0
    for _ in range(50):
        middle = (low + high) / 2
        if at_gm_id(device, length, middle, corner)["id_per_um"] > density:
            low = middle
        else:
            high = middle
    return at_gm_id(device, length, (low + high) / 2, corner)


def mirror(current):
    source = at_gm_id("pmos", SOURCE_L, SOURCE_GM_ID)
    ratio = round(current / REFERENCE)
    diode_count, diode_width = fingers(REFERENCE / source["id_per_um"], MIRROR_FINGER_UM)
    source_count = diode_count * ratio
    source_width = source_count * MIRROR_FINGER_UM
    print("Starving source")
    print(f"  reference {REFERENCE * 1e6:.0f} uA from nbias (XMb w=4u l=1u ng=2), ratio {ratio}")
    print(f"  XMd w={diode_width:g}u l={SOURCE_L}u ng={diode_count} {junctions(diode_width, diode_count)}")
    print(f"  XMs w={source_width:g}u l={SOURCE_L}u ng={source_count} {junctions(source_width, source_count)}")
    print(f"  saturation near {2 / SOURCE_GM_ID:.2f} V of source-drain voltage")


def capacitors(current):
    print("Capacitors (square cap_cmim, typical corner)")
    print(f"  trim steps of {TRIM_NOMINAL_FF:g} fF drawn, about 20 fF on less off with the switches' own capacitance")
    for bit in range(4):
        target = TRIM_NOMINAL_FF * 2 ** bit
        side = cmim_side(target)
        print(f"  trim bit {bit}: {target:4.0f} fF, side {side:.2f} um, switch w={8 * 2 ** bit}u l=0.13u")
    gm_pmos = current * GM_ID
    bypass = cmim_side(7300.0)
    reactance = 1 / (2 * math.pi * FREQUENCY * 7.3e-12)
    print(f"  bypass 7.3 pF, side {bypass:.1f} um, {reactance:.1f} ohm at the carrier"
          f" against 1/gm_p = {1 / gm_pmos:.0f} ohm")


def resistors():
    print("Resistors (rppd, typical corner)")
    print(f"  pad series 3.5 to 3.8 ohm: w=60u l={rppd_length(3.77, 60.0):.2f}u")
    print(f"  feedback 56 kohm: w=0.5u l={rppd_length(56e3, 0.506):.0f}u")


def main():
    current = inverter()
    mirror(current)
    capacitors(current)
    resistors()


if __name__ == "__main__":
    main()
