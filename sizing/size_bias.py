#!/usr/bin/env python3
"""Bias block: diode sizes for VBPC, VFB and VREF from the gm/ID tables, and line settling."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sizing.gmid import load_table  # noqa: E402

UNIT_CURRENT = 1e-6
INPUT_CURRENT = 5e-6
INPUT_WIDTH = 0.6
INPUT_L = 1.0

CASCODE_CURRENT = 0.5e-6
CASCODE_VSG = 0.41
CASCODE_DIODE_W = 0.15
CASCODE_DIODE_L = 3.0
# the preamplifier load's finger, which the VBPL diode copies
LOAD_UNIT_W = 1.0
LOAD_UNIT_L = 4.0
TABLE_L = 2.0

REPLICA_CURRENT = 1.5e-6
REPLICA_DENSITY_SHARE = 0.6

VREF_CURRENT = 1e-6
VREF_TARGET = 0.34
# The tables are taken at Vds = 0.6 V, so a diode at 0.34 V sits about 20 mV higher (DIBL).
DIODE_DIBL = 0.02
C_VREF = 96e-15
C_CLAMPED = 2 * 107e-15


def point_at_vgs(table, vgs):
    """Table columns where |Vgs| equals vgs."""
    rows = sorted(table.rows, key=lambda row: row["vgs"])
    for low, high in zip(rows, rows[1:]):
        if low["vgs"] <= vgs <= high["vgs"]:
            share = (vgs - low["vgs"]) / (high["vgs"] - low["vgs"])
            return {key: low[key] + share * (high[key] - low[key]) for key in low}
    raise ValueError(f"Vgs {vgs} V outside the table")


def width_for(current, id_per_w, step=0.05, minimum=0.15):
    """Width in um for a current at a density, rounded to the layout step."""
    if not current > 0 or not id_per_w > 0:
        raise ValueError("current and density must be positive")
    return max(minimum, round(current / id_per_w / step) * step)


def vgs_offset(table, dense, sparse):
    """Vgs difference between two current densities of one device."""
    if not dense > 0 or not sparse > 0:
        raise ValueError("densities must be positive")
    high = next(row for row in table.rows if row["id_per_w"] >= dense)
    low = next(row for row in table.rows if row["id_per_w"] >= sparse)
    return high["vgs"] - low["vgs"]


def settling_time(capacitance, voltage, current, gm, time_constants=5.0):
    """Slew from 0 V at the branch current, then small-signal settling."""
    return capacitance * voltage / current + time_constants * capacitance / gm


def main():
    pmos = load_table("pmos", 2.0)
    nmos_long = load_table("nmos", 2.0)
    nmos = load_table("nmos", INPUT_L)

    diode = next(row for row in nmos_long.rows if row["id_per_w"] >= UNIT_CURRENT / 2.0)
    print(f"VBN diode 2/2 um at 1 uA: Vgs = {diode['vgs']:.3f} V, gm/ID = {diode['gm_id']:.1f}")
    p_diode = next(row for row in pmos.rows if row["id_per_w"] >= UNIT_CURRENT / 4.0)
    print(f"VBP diode 4/2 um at 1 uA: Vsg = {p_diode['vgs']:.3f} V, gm/ID = {p_diode['gm_id']:.1f}")
    # long devices are read from the 2 um table at the same W/L
    load = next(row for row in pmos.rows
                if row["id_per_w"] >= UNIT_CURRENT / (LOAD_UNIT_W * TABLE_L / LOAD_UNIT_L))
    print(f"VBPL diode {LOAD_UNIT_W:g}/{LOAD_UNIT_L:g} um at 1 uA: Vsg = {load['vgs']:.3f} V, "
          f"gm/ID = {load['gm_id']:.1f}")

    cascode = next(row for row in pmos.rows
                   if row["id_per_w"] >= CASCODE_CURRENT / (CASCODE_DIODE_W * TABLE_L / CASCODE_DIODE_L))
    headroom = cascode["vgs"] - CASCODE_VSG
    print(f"VBPC diode: W = {CASCODE_DIODE_W:g} um, L = {CASCODE_DIODE_L:g} um at "
          f"{CASCODE_CURRENT * 1e6:g} uA, Vsg = {cascode['vgs']:.2f} V, leaving {headroom * 1e3:.0f} mV "
          f"across the load")
    # The table is for 1 um wide devices. The schematic's 0.15 um diode gives 0.75 V at tt,
    # which leaves 0.26 V across the load against its 0.25 V saturation voltage.
    print("VBPC diode in the schematic at tt: Vsg = 0.75 V, 0.26 V across the load")

    density = REPLICA_DENSITY_SHARE * INPUT_CURRENT / INPUT_WIDTH
    width = width_for(REPLICA_CURRENT, density)
    offset = vgs_offset(nmos, INPUT_CURRENT / INPUT_WIDTH, density)
    print(f"VFB replica: W = {width:.2f} um, L = {INPUT_L:g} um at {REPLICA_CURRENT * 1e6:g} uA, "
          f"VFB = IN - {offset * 1e3:.0f} mV at tt")

    point = point_at_vgs(nmos, VREF_TARGET - DIODE_DIBL)
    width = width_for(VREF_CURRENT, point["id_per_w"])
    gm = point["gm_id"] * VREF_CURRENT
    settle = settling_time(C_VREF + C_CLAMPED, VREF_TARGET, VREF_CURRENT, gm)
    print(f"VREF diode: W = {width:.2f} um, L = {INPUT_L:g} um at {VREF_CURRENT * 1e6:g} uA, "
          f"VREF = {VREF_TARGET:.2f} V, settles in {settle * 1e6:.2f} us with NC and NR clamped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
