#!/usr/bin/env python3
"""Sizes of the StrongARM comparator: input pair from the kit's mismatch, tail and latch."""
from math import sqrt

from gmid_table import at_gm_id
from track_hold import card

NMOS_AVT_MV_UM = 3.9      # kit mismatch: sigma of delvto is 3.9 mV over sqrt(W L)
NMOS_DL_NM = 2.0          # kit mismatch: absolute sigma of L, per device

# input pair: 40 um2 each gives 0.87 mV of threshold offset for the pair. The absolute
# length mismatch of the kit costs 1.5% of current at L = 0.13 um, so L = 1 um.
width, length = 40.0, 1.0
area = width * length
vt_sigma = sqrt(2) * NMOS_AVT_MV_UM / sqrt(area)
point = at_gm_id("nmos", length, 10, "tt")
dl_sigma = sqrt(2) * NMOS_DL_NM * 1e-3 / length / 10 * 1e3  # current error over gm/ID
print(f"input pair: {area:.0f} um2, sigma(vt) {vt_sigma:.2f} mV, sigma(L) {dl_sigma:.2f} mV, "
      f"total {sqrt(vt_sigma**2 + dl_sigma**2):.2f} mV")
print(f"input gate in inversion: {point['cgg_per_um_ff'] * width:.0f} fF; cut off in reset (tail at vdd) about 120 fF")
print(card("input nmos", width, length, 8))

# tail: at vgs = vdd it carries several mA, so evaluation takes well under 2 ns
print(card("tail nmos", 10, 0.13, 4))

# latch: the input pair is close to subthreshold once the floating gates are kicked down, so the
# latch's own mismatch reaches the input with little gain. 4 um2 a device halves it against
# 1 um2; 9 um2 regenerated too slowly at slow_cold to decide within the strobe.
latch_area = 8 * 0.5
print(f"latch: {latch_area:.0f} um2, sigma(vt) {sqrt(2) * NMOS_AVT_MV_UM / sqrt(latch_area):.2f} mV at the latch")
print(card("latch nmos", 8, 0.5, 2))
print(card("latch pmos", 8, 0.5, 2))

# reset: outputs, input drains and tail to vdd
print(card("reset pmos (outputs)", 2, 0.13, 1))
print(card("reset pmos (drains, tail)", 4, 0.13, 1))

# crossbar and short: the crossbar holds the gates through the reset kick, the short only
# equalizes them
print(card("crossbar nmos", 4, 0.35, 2))
print(card("crossbar pmos", 8, 0.13, 2))
print(card("short nmos", 1, 0.35, 1))
print(card("short pmos", 2, 0.13, 1))

# enable delay: long-channel inverters, 1 to 3 ns on the falling edge
print(card("delay, pulling device", 0.3, 1, 1))
print(card("delay, slow device", 0.3, 2, 1))
