#!/usr/bin/env python3
"""Sizes of the tuned buffer."""
import math

from gmid_table import at_gm_id

FREQ = 2.48e9
OMEGA = 2 * math.pi * FREQ
MIM_PER_UM2 = 1.5e-15
RPPD_PER_UM = 509.0          # w = 0.5 um, measured at tt

# tank: coil Q of 10 in parallel with the PA's 2 kohm
coil_rp = (OMEGA * 5e-9) * 10
tank_r = 1 / (1 / coil_rp + 1 / 2000)
target_peak = 0.30
fundamental = target_peak / tank_r
print(f"tank resistance {tank_r:.0f} ohm, fundamental current {fundamental * 1e3:.2f} mA for {target_peak * 1e3:.0f} mV")

# Class AB stage: a small quiescent current, the gate swing sets the rest.
# A gate swing of about 0.8 of the core swing, with the stage sized at gm/ID 12,
# gives about 1.5 times the target at tt so that slow_cold keeps its margin.
width = 32.0
quiescent = 20e-6 * width / 6.0
point = at_gm_id("nmos", 0.13, 12, "tt")
gate_cap = point["cgg_per_um_ff"] * width * 1e-15 + 15e-15    # plus Cgd, Rb and wiring
coupling = 0.82
coupling_cap = coupling / (1 - coupling) * gate_cap
side = math.sqrt(coupling_cap / MIM_PER_UM2)
print(f"M1, M2: w={width:.0f}u l=0.13u ng=8 (replica 6u at 20 uA, quiescent {quiescent * 1e6:.0f} uA)")
print(f"gate capacitance {gate_cap * 1e15:.1f} fF, coupling cap {coupling_cap * 1e15:.0f} fF: cap_cmim {side:.1f}u square")

# gate bias resistor: well above the gate reactance, settles in about a nanosecond
bias_r = 20e3
print(f"Rb {bias_r / 1e3:.0f} kohm: rppd w=0.5u l={bias_r / RPPD_PER_UM:.0f}u, "
      f"gate reactance {1 / (OMEGA * (coupling_cap + gate_cap)):.0f} ohm, "
      f"time constant {bias_r * (coupling_cap + gate_cap) * 1e9:.1f} ns")
