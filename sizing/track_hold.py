#!/usr/bin/env python3
"""Sizes of the track-and-hold: hold capacitor, series poly, switch and dummies."""
from math import ceil

from gmid_table import at_gm_id

MIM_FF_PER_UM2 = 1.5
RPPD_OHM_PER_SQUARE = 260.0
RPPD_HEAD_OHM_UM = 35.0  # contact resistance of each head, over the width
Z1, Z2 = 0.34, 0.38       # kit diffusion lengths for junction areas


def junctions(width, fingers):
    finger = width / fingers
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return area, area, perimeter, perimeter
    source = finger * (2 * Z1 + (fingers - 2) / 2 * Z2)
    drain = finger * Z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + (fingers - 2) / 2) + 2 * Z1 + (fingers - 2) / 2 * Z2)
    drain_perimeter = (finger + Z2) * fingers
    return source, drain, source_perimeter, drain_perimeter


def card(name, width, length, fingers):
    source, drain, ps, pd = junctions(width, fingers)
    return f"{name}: w={width:g}u l={length:g}u ng={fingers} as={source:.3g}p ad={drain:.3g}p ps={ps:.3g}u pd={pd:.3g}u"


def main():
    # comparator input with the pair cut off, from the first connection of the decide bench
    # (the gates see 0.955 of the held difference on 2.5 pF)
    comparator_input_ff = 2500 * (1 - 0.955) / 0.955

    # hold capacitor: 20 times the comparator input keeps each connection's loss near 4.5%,
    # so the swapped compare, two connections after the hold, keeps above 0.9 (rounded up to 0.5 pF)
    hold_ff = max(1500, ceil(20 * comparator_input_ff / 500) * 500)
    side_um = round((hold_ff / MIM_FF_PER_UM2) ** 0.5, 1)
    print(f"comparator input capacitance: {comparator_input_ff:.0f} fF")
    print(f"hold capacitor: {hold_ff:.0f} fF, cap_cmim w=l={side_um}u ({side_um**2 * MIM_FF_PER_UM2:.0f} fF)")

    # switch: NMOS at L = 0.35 um, where its threshold is 0.1 V below the minimum length,
    # so the mid-rail on-resistance at slow_cold stays near 3 kohm
    for corner in ("tt", "slow_cold"):
        point = at_gm_id("nmos", 0.35, 10, corner)
        print(f"nmos L=0.35u at gm/ID 10 ({corner}): vgs {point['vgs']:.3f} V, {point['id_per_um']*1e6:.1f} uA/um")
    print(card("switch nmos", 4, 0.35, 2))
    print(card("switch pmos", 8, 0.13, 2))
    print(card("dummy nmos (half)", 2, 0.35, 1))
    print(card("dummy pmos (half)", 4, 0.13, 1))

    # series poly: ron of the switch alone falls to about 400 ohm at fast_hot, where the MIM is 10% low,
    # so 400 ohm in series keeps ron times Chold above 1 ns
    fast_ron = 400.0
    series = 400.0
    length = (series - 2 * RPPD_HEAD_OHM_UM / 1.0) / RPPD_OHM_PER_SQUARE
    print(f"series rppd: w=1u l={length:.1f}u ({series:.0f} ohm)")
    print(f"ron * Chold at fast_hot: {(fast_ron + 0.9 * series) * 0.9 * hold_ff * 1e-15 * 1e9:.2f} ns")


if __name__ == "__main__":
    main()
