import math

import pytest

from sizing.gmid import Table
from sizing.size_bias import point_at_vgs, settling_time, vgs_offset, width_for
from sizing.size_clamp import mim_capacitance, mim_side, threshold_step
from sizing.size_preamp import (charge_gain, gm_id_at_density, output_load,
                                reset_phase_margin, slow_loop_unity)


def square_law_table():
    # ID/W = 0.5 * 200 uA/V2 * (Vgs - 0.4)^2, so gm/ID = 2 / (Vgs - 0.4)
    rows = []
    for step in range(1, 81):
        vov = 0.01 * step
        rows.append({"vgs": 0.4 + vov, "id_per_w": 100e-6 * vov ** 2, "gm_id": 2 / vov,
                     "gm_gds": 20.0, "ft": 1e9 * vov})
    return Table(rows)


def test_charge_gain_known_answer():
    # 1.602e-19 x 30 / (5.5 fF + 31 x 0.4 fF) = 268.5 uV/e- at OUT, times 80/107 at NC
    gain = charge_gain(30, 5.5e-15, 0.4e-15, 80e-15, 107e-15)
    assert gain * 1e6 == pytest.approx(200.8, abs=0.2)


def test_charge_gain_on_nc_minus_nr():
    # NR following a quarter of NC leaves three quarters of the 200.8 uV/e- at NC
    gain = charge_gain(30, 5.5e-15, 0.4e-15, 80e-15, 107e-15, 0.25)
    assert gain * 1e6 == pytest.approx(0.75 * 200.8, abs=0.2)
    with pytest.raises(ValueError):
        charge_gain(30, 5.5e-15, 0.4e-15, 80e-15, 107e-15, 1.0)
    with pytest.raises(ValueError):
        charge_gain(30, 5.5e-15, 0.4e-15, 80e-15, 107e-15, -0.1)


def test_charge_gain_miller_term_counts():
    without = charge_gain(30, 5.5e-15, 1e-21, 80e-15, 80e-15)
    with_miller = charge_gain(30, 5.5e-15, 0.4e-15, 80e-15, 80e-15)
    assert with_miller < 0.35 * without


def test_charge_gain_rejects_bad_input():
    with pytest.raises(ValueError):
        charge_gain(30, -5.5e-15, 0.4e-15, 80e-15, 107e-15)
    with pytest.raises(ValueError):
        charge_gain(30, 5.5e-15, 0.4e-15, 107e-15, 80e-15)
    with pytest.raises(ValueError):
        charge_gain(float("nan"), 5.5e-15, 0.4e-15, 80e-15, 107e-15)


def test_density_lookup_square_law():
    # 4 uA/um is Vov = 0.2 V, gm/ID = 10
    point = gm_id_at_density(square_law_table(), 4e-6)
    assert point["gm_id"] == pytest.approx(10.0, rel=0.02)
    with pytest.raises(ValueError):
        gm_id_at_density(square_law_table(), 1.0)


def test_vgs_lookup_and_offset():
    table = square_law_table()
    assert point_at_vgs(table, 0.6)["id_per_w"] == pytest.approx(4e-6, rel=0.01)
    with pytest.raises(ValueError):
        point_at_vgs(table, 2.0)
    # 9 uA/um against 1 uA/um is Vov 0.3 against 0.1 V
    assert vgs_offset(table, 9e-6, 1e-6) == pytest.approx(0.2, abs=0.011)
    assert vgs_offset(table, 1e-6, 9e-6) == pytest.approx(-0.2, abs=0.011)


def test_width_rounding_and_minimum():
    assert width_for(1.5e-6, 5e-6) == pytest.approx(0.3)
    assert width_for(0.1e-6, 5e-6) == pytest.approx(0.15)
    with pytest.raises(ValueError):
        width_for(0.0, 5e-6)


def test_settling_slew_and_tail():
    # 0.3 pF to 0.34 V at 1 uA is 0.102 us, five 0.3 pF / 15 uS time constants add 0.1 us
    assert settling_time(0.3e-12, 0.34, 1e-6, 15e-6) == pytest.approx(0.202e-6, rel=1e-3)


def test_mim_formula_and_inverse():
    # 7.25 um square: 1.5 x 52.5625 + 0.04 x 29 = 80.0 fF
    assert mim_capacitance(7.25) * 1e15 == pytest.approx(80.0, abs=0.05)
    assert mim_side(80e-15) == pytest.approx(7.25, abs=0.01)
    assert mim_side(mim_capacitance(2.26)) == pytest.approx(2.26, rel=1e-9)
    with pytest.raises(ValueError):
        mim_side(-1e-15)


def test_threshold_step_sign_and_size():
    assert threshold_step(0.27, 8e-15, 107e-15) * 1e3 == pytest.approx(20.19, abs=0.01)
    with pytest.raises(ValueError):
        threshold_step(0.27, 120e-15, 107e-15)


def test_loop_estimates():
    assert output_load(80e-15, 107e-15, 10e-15) == pytest.approx(30.19e-15, rel=1e-3)
    # A = 30, 29 pS on 8.7 fF: 30 x 29e-12 / (2 pi 8.7e-15) = 15.9 kHz
    assert slow_loop_unity(30, 29e-12, 8.7e-15) == pytest.approx(15.92e3, rel=1e-3)
    unity, margin = reset_phase_margin(40e-6, 90e-15, 30e3, 8.7e-15)
    assert unity == pytest.approx(40e-6 / (2 * math.pi * 90e-15))
    assert 80 < margin < 90
    _, worse = reset_phase_margin(40e-6, 90e-15, 3e6, 8.7e-15)
    assert worse < margin
