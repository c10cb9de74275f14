#!/usr/bin/env python3
"""Clamp: MIM sides for C_CL, C_T and C_R, the threshold per volt of VTH, and the clamp switch."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sizing.gmid import load_table  # noqa: E402

# cap_cmim, process specification section 2.12
AREA_CAP = 1.5e-15
PERIMETER_CAP = 0.04e-15

C_CL = 100e-15
C_T = 9.62e-15
# part of C_R that the discriminator core takes to VDD for supply rejection
C_R_SUPPLY = 6.3e-15
C_STAGE1 = 15e-15
C_WIRE = 2e-15
C_SWITCHES = 1.5e-15
THRESHOLD = 0.020

VDD = 1.2
VREF = 0.34
SWITCH_W = 0.3
SWITCH_L = 0.3


def mim_capacitance(side_um):
    """Capacitance of a square cap_cmim of the given side."""
    if not side_um > 0:
        raise ValueError("side must be positive")
    return AREA_CAP * side_um ** 2 + PERIMETER_CAP * 4 * side_um


def mim_side(capacitance):
    """Side in um of the square cap_cmim that gives the capacitance."""
    if not capacitance > 0:
        raise ValueError("capacitance must be positive")
    a, b = AREA_CAP, 4 * PERIMETER_CAP
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


def threshold_step(vth, c_t, c_nc):
    """Step at NC when NT falls from VTH to VSS."""
    if not 0 < c_t < c_nc:
        raise ValueError("C_T must be positive and part of C_NC")
    return vth * c_t / c_nc


def main():
    c_nc = C_CL + C_T + C_STAGE1 + C_WIRE + C_SWITCHES
    c_r = C_CL + C_T - C_R_SUPPLY
    for name, value in (("C_CL", C_CL), ("C_T", C_T), ("C_R", c_r), ("C_R to VDD", C_R_SUPPLY)):
        side = round(mim_side(value), 2)
        print(f"{name}: {value * 1e15:.0f} fF, square side {side:.2f} um "
              f"({mim_capacitance(side) * 1e15:.1f} fF)")
    print(f"C_NC = {c_nc * 1e15:.1f} fF, C_CL/C_NC = {C_CL / c_nc:.3f}")

    vth = THRESHOLD * c_nc / C_T
    print(f"VTH = {vth:.3f} V for {THRESHOLD * 1e3:.0f} mV "
          f"({threshold_step(vth, C_T, c_nc) * 1e3:.1f} mV check)")

    # L = 0.3 um lies between the 0.13 and 0.5 um tables, and the longer one is the cautious read
    nmos = load_table("nmos", 0.5)
    drive = VDD - VREF
    row = min(nmos.rows, key=lambda r: abs(r["vgs"] - drive))
    conductance = row["gm_id"] * row["id_per_w"] * SWITCH_W * 0.5 / SWITCH_L
    resistance = 1 / conductance
    print(f"clamp switch W = {SWITCH_W:g} um, L = {SWITCH_L:g} um: about {resistance / 1e3:.1f} kohm at tt, "
          f"tau = {resistance * c_nc * 1e9:.2f} ns on NC (about 16 kohm at ss_cold in simulation)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
