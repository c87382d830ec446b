#!/usr/bin/env python3
"""Sizes of the tank capacitor bank."""
import math

FREQ = 2.48e9
OMEGA = 2 * math.pi * FREQ
MIM_PER_UM2 = 1.5e-15
RPPD_PER_UM = 509.0          # w = 0.5 um, measured at tt
RON_UM = {"tt": 6.67 * 96, "slow_cold": 8.17 * 96}   # ohm um at full gate drive, 96 um probe

# capacitance at resonance and what the bank must add at code 9.5
tank_c = 1 / (OMEGA ** 2 * 5e-9)
step = 28e-15
fixed = tank_c - 9.5 * step
print(f"tank capacitance {tank_c * 1e12:.3f} pF, fixed part at best code 9.5: {fixed * 1e12:.3f} pF")

# An off bit leaves the MIM in series with its drain parasitics (junction, overlap and
# wiring, about 0.15 of the MIM), so the MIM is larger than the step.
parasitic_ratio = 0.15
unit = step * (1 + parasitic_ratio)
side = math.sqrt(unit / MIM_PER_UM2)
print(f"unit slice: cap_cmim {side:.1f}u square ({unit * 1e15:.0f} fF) over a 12 um switch")
for bit in range(4):
    mim = unit * 2 ** bit
    width = 12 * 2 ** bit
    q = {corner: 1 / (OMEGA * ron / width * mim) for corner, ron in RON_UM.items()}
    print(f"bit {bit}: {2 ** bit} slices, {mim * 1e15:.0f} fF, switch w={width}u, "
          f"Q {q['tt']:.0f} at tt, {q['slow_cold']:.0f} at slow_cold")

# Gate edges near 2 ns (10 to 90 %): 15 kohm into about 60 fF of gate plus padding MIM.
gate_r = 15e3
print(f"gate resistor {gate_r / 1e3:.0f} kohm: rppd w=0.5u l={gate_r / RPPD_PER_UM:.0f}u, "
      f"edge {2.2 * gate_r * 60e-15 * 1e9:.1f} ns")

# off drains at vdd/2, a divider of two 51 kohm resistors for each bit
divider = 51e3
print(f"divider rppd w=0.5u l={divider / RPPD_PER_UM:.0f}u twice, "
      f"{1.2 / divider * 1e6:.0f} uA for each bit that is on at 1.2 V")
