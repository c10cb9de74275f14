#!/usr/bin/env python3
"""Preamplifier: input device and load from the gm/ID tables, then gain and loop estimates."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sizing.gmid import load_table  # noqa: E402

Q = 1.602176634e-19
BOLTZMANN_UT = 0.02585
SLOPE_N = 1.35

CURRENT = 5e-6
INPUT_L = 1.0
INPUT_GM_ID = 8.0
LOAD_L = 4.0
LOAD_UNIT_W = 1.0
# the tables stop at L = 2 um, so a long finger is read at the same W/L there
TABLE_L = 2.0
CASCODE_L = 0.3
CASCODE_W = 5.0

C_DIODE = 4e-15
# IN's capacitance to OUT and to the rest in hold, from .ac runs of the schematic at
# tt and 1 MHz in the hold state with two sensor capacitors (4 and 8 fF), which
# separate C_f from the rest. The feedback PMOS's overlap and drain diffusion and the
# input device's Cgd stay in C_f. The dummy sits in a well on VFB, so its diffusions
# and channel load C_IN instead, where they cost about A_v times less. The same runs
# give 1.18 fF for C_f with the dummy in the FB well, and A_v near 28.
C_F_HOLD = 0.90e-15
C_IN_DEVICES_HOLD = 2.2e-15
C_OVERLAP_PER_UM = 0.36e-15

C_CL = 100e-15
C_NC = 128e-15
# share of NC's step that NR follows through stage 1's pair (frontend bench at tt)
NR_FOLLOW = 0.124
C_OUT = 10e-15
# leakage and gate current that the feedback PMOS carries at tt
I_FEEDBACK = 1e-12
# feedback PMOS 0.45/0.3 um in restore at ss_cold, scaled from a DC run of a
# 0.5/0.3 um device at Vsg = 0.5 V (125 kohm)
R_RESTORE = 140e3


def charge_gain(a_v, c_in, c_f, c_cl, c_nc, nr_follow=0.0):
    """Charge gain in V per electron, Miller term included, on NC - NR when NR follows NC."""
    for name, value in (("a_v", a_v), ("c_in", c_in), ("c_f", c_f), ("c_cl", c_cl), ("c_nc", c_nc)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    if c_cl > c_nc:
        raise ValueError("C_CL is part of C_NC and cannot exceed it")
    if not 0 <= nr_follow < 1:
        raise ValueError(f"nr_follow must lie in [0, 1), got {nr_follow}")
    return Q * a_v / (c_in + (1 + a_v) * c_f) * c_cl / c_nc * (1 - nr_follow)


def gm_id_at_density(table, id_per_w):
    """gm/ID where the table's current density equals id_per_w (A/um)."""
    rows = table.rows
    for weak, strong in zip(rows, rows[1:]):
        if weak["id_per_w"] <= id_per_w <= strong["id_per_w"]:
            share = (id_per_w - weak["id_per_w"]) / (strong["id_per_w"] - weak["id_per_w"])
            return {key: weak[key] + share * (strong[key] - weak[key]) for key in weak}
    raise ValueError(f"density {id_per_w:.3g} A/um outside the table")


def output_load(c_cl, c_nc, c_out):
    """Load that OUT drives while NC floats: C_CL in series with the rest of NC, plus OUT's own."""
    return c_cl * (c_nc - c_cl) / c_nc + c_out


def slow_loop_unity(a_v, g_feedback, c_in_total):
    """Unity-gain frequency of the slow loop, one pole at IN."""
    return a_v * g_feedback / (2 * math.pi * c_in_total)


def reset_phase_margin(gm, c_load, r_switch, c_in_total):
    """Phase margin of the reset loop: output pole at gm/C_L, switch pole at 1/(R C_IN)."""
    unity = gm / (2 * math.pi * c_load)
    switch_pole = 1 / (2 * math.pi * r_switch * c_in_total)
    return unity, 90.0 - math.degrees(math.atan(unity / switch_pole))


def main():
    nmos = load_table("nmos", INPUT_L)
    point = nmos.at_gm_id(INPUT_GM_ID)
    width = CURRENT / point["id_per_w"]
    width = max(0.15, math.ceil(width * 10 - 1e-9) / 10)
    gm = INPUT_GM_ID * CURRENT
    c_gate = gm / (2 * math.pi * point["ft"])
    a_v = point["gm_gds"]
    print(f"input NMOS: W = {width:.2f} um, L = {INPUT_L:g} um, gm/ID = {INPUT_GM_ID:g}, "
          f"Vgs = {point['vgs']:.3f} V, gm = {gm * 1e6:.1f} uS, Cgg = {c_gate * 1e15:.2f} fF, "
          f"A_v = {a_v:.1f}")

    pmos_long = load_table("pmos", TABLE_L)
    load_w = LOAD_UNIT_W * CURRENT / 1e-6
    load = gm_id_at_density(pmos_long, CURRENT / (load_w * TABLE_L / LOAD_L))
    print(f"load PMOS: W = {load_w:g} um as {load_w / LOAD_UNIT_W:.0f} fingers, L = {LOAD_L:g} um, "
          f"gm/ID = {load['gm_id']:.1f}, "
          f"Vsg = {load['vgs']:.3f} V")

    pmos_short = load_table("pmos", CASCODE_L)
    cascode = gm_id_at_density(pmos_short, CURRENT / CASCODE_W)
    print(f"cascode PMOS: W = {CASCODE_W:g} um, L = {CASCODE_L:g} um, gm/ID = {cascode['gm_id']:.1f}, "
          f"Vsg = {cascode['vgs']:.3f} V, VBPC at most VDD - {cascode['vgs'] + 0.15:.2f} V")

    c_in = C_DIODE + C_IN_DEVICES_HOLD
    c_f = C_F_HOLD
    print(f"input device alone: Cgg = {c_gate * 1e15:.2f} fF, overlap into C_f "
          f"{C_OVERLAP_PER_UM * width * 1e15:.2f} fF")
    gain = charge_gain(a_v, c_in, c_f, C_CL, C_NC)
    gain_out = gain * C_NC / C_CL
    gain_diff = charge_gain(a_v, c_in, c_f, C_CL, C_NC, NR_FOLLOW)
    print(f"C_IN = {c_in * 1e15:.2f} fF, C_f = {c_f * 1e15:.2f} fF, Miller (1 + A_v) C_f = "
          f"{(1 + a_v) * c_f * 1e15:.1f} fF")
    print(f"charge gain: {gain_out * 1e6:.0f} uV/e- at OUT, {gain * 1e6:.0f} uV/e- at NC, "
          f"{gain_diff * 1e6:.0f} uV/e- on NC - NR with NR following {NR_FOLLOW:.3f}; "
          f"360 e- gives {360 * gain_diff * 1e3:.1f} mV on NC - NR")

    settling = output_load(C_CL, C_NC, C_OUT) * (c_in + c_f) / (gm * c_f)
    print(f"closed-loop settling at OUT: tau = {settling * 1e9:.1f} ns")

    g_feedback = I_FEEDBACK / (SLOPE_N * BOLTZMANN_UT)
    unity = slow_loop_unity(a_v, g_feedback, c_in + c_f)
    print(f"slow loop: g_f = {g_feedback * 1e12:.0f} pS, unity gain near {unity / 1e3:.1f} kHz, "
          f"one pole, phase margin near 90 deg")
    unity, margin = reset_phase_margin(gm, C_CL + C_OUT, R_RESTORE, c_in + c_f)
    print(f"restore loop: unity gain {unity / 1e6:.0f} MHz, feedback PMOS {R_RESTORE / 1e3:.0f} kohm "
          f"at ss_cold, phase margin {margin:.0f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
