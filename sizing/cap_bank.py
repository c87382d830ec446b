#!/usr/bin/env python3
"""Sizes of the tank capacitor bank."""
import math

FREQ = 2.48e9
OMEGA = 2 * math.pi * FREQ
MIM_PER_UM2 = 1.5e-15
MIM_PER_UM = 40e-18
RPPD_PER_UM = 509.0          # w = 0.5 um, measured at tt
RON_UM = {"tt": 6.67 * 96, "slow_cold": 8.17 * 96}   # ohm um at full gate drive, 96 um probe
TANK_OHM = 495.0             # tank at the best code, extracted core (bank_step)

# capacitance at resonance and what the bank must add at code 9.5
tank_c = 1 / (OMEGA ** 2 * 5e-9)
step = 28e-15
fixed = tank_c - 9.5 * step
print(f"tank capacitance {tank_c * 1e12:.3f} pF, fixed part at best code 9.5: {fixed * 1e12:.3f} pF")

# The climb needs x = 2 Q df/f = omega dC R of at least 0.18 on every step.
floor = 0.18 / (OMEGA * TANK_OHM)
print(f"smallest step for x = 0.18 at {TANK_OHM:.0f} ohm: {floor * 1e15:.1f} fF")

# An off slice leaves its MIM in series with the drain's own capacitance Cx (switch junction and
# overlap, bias device, via stack), about 10 fF as extracted, and the step is Cm^2 / (Cm + Cx). The
# cap corners move Cm by 10%, so the MIM is sized at bcs, where the step is smallest.
drain = 10e-15
for side in (4.8, 5.0, 5.1):
    mim = side ** 2 * MIM_PER_UM2 + 4 * side * MIM_PER_UM
    fast = 0.9 * mim
    print(f"unit MIM {side}u: {mim * 1e15:.1f} fF, step {mim ** 2 / (mim + drain) * 1e15:.1f} fF, "
          f"{fast ** 2 / (fast + drain) * 1e15:.1f} fF at bcs")
unit = 5.1 ** 2 * MIM_PER_UM2 + 4 * 5.1 * MIM_PER_UM
print(f"unit slice: cap_cmim 5.1u square ({unit * 1e15:.0f} fF) over a 12 um switch")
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

# Each drain reaches the bit's bias line through a 0.15 um by 2 um NMOS with its gate on vdd.
# Near vdd/2 it is a resistance of about 120 kohm with under 2 fF of channel on the drain. An
# off slice then loads the tank with G = Cm^2 / ((Cm + Cx)^2 R), against the 11 uS of the 52 kohm
# rppd that it replaces, whose 5 fF end capacitance would also come off the step.
bias_r = 120e3
load = unit ** 2 / ((unit + drain) ** 2 * bias_r)
print(f"bias device near {bias_r / 1e3:.0f} kohm: {load * 1e6:.1f} uS a slice seen from the tank")

# bias line: vdd/2 from R1 and R2 while the bit is off, 0 V once the PMOS into R1 is off
divider = 51e3
print(f"bias divider rppd w=0.5u l={divider / RPPD_PER_UM:.0f}u twice, "
      f"{1.2 / (2 * divider) * 1e6:.1f} uA for each bit that is off at 1.2 V, none for a bit that is on")
