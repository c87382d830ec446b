#!/usr/bin/env python3
"""Sizes of the envelope detector."""
import math

from gmid_table import at_gm_id

MIM_PER_UM2 = 1.5e-15
RPPD_PER_UM = 509.0          # w = 0.5 um, measured at tt
BLEED = 20e-6

# Follower: the current comes in a narrow pulse at each peak, about 5 times the bleed.
# Sized to stay near gm/ID 18 there, so the detector gain stays near 1/n.
peak_current = 5 * BLEED
point = at_gm_id("nmos", 0.13, 18, "tt")
width = peak_current / point["id_per_um"]
print(f"follower: {width:.0f} um at gm/ID 18 for {peak_current * 1e6:.0f} uA, taken as w=40u ng=8")

# coupling: 0.95 of the tank swing at the gate
gate_cap = 30e-15
coupling_cap = 0.95 / 0.05 * gate_cap
print(f"coupling cap {coupling_cap * 1e15:.0f} fF: cap_cmim {math.sqrt(coupling_cap / MIM_PER_UM2):.0f}u square")

# settling: tau = V* C / I with the track-and-hold's 1.5 pF attached
hold = 1.35e-12
v_star = 1 / 20
tau = v_star * (hold + 1.5e-12) / BLEED
print(f"hold cap {hold * 1e12:.2f} pF (30u square), time constant {tau * 1e9:.1f} ns")

# replica lifted by 0.4 V so that env sits near 0.4 V with no swing
lift = 0.4 / 10e-6
print(f"replica lift {lift / 1e3:.0f} kohm: rppd w=0.5u l={lift / RPPD_PER_UM:.0f}u")
