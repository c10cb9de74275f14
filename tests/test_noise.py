import importlib.util
import math
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "noise.py"

spec = importlib.util.spec_from_file_location("noise_bench", SCRIPT)
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

C1_FARAD = 1.5e-15 * 5.7 * 5.7 + 40e-18 * 2 * (5.7 + 5.7)


# figure parsing

def test_parse_known_values():
    text = "junk line\na1 = 6.5\n  atot = 2.2e+01  \nout_rms = 7.5e-03\n"
    values = noise.parse_figures(text, ("a1", "atot", "out_rms"))
    assert values == {"a1": 6.5, "atot": 22.0, "out_rms": 7.5e-3}


def test_parse_missing_fails():
    with pytest.raises(ValueError, match="atot"):
        noise.parse_figures("a1 = 6.5\n", ("a1", "atot"))


def test_parse_garbled_fails():
    with pytest.raises(ValueError):
        noise.parse_figures("a1 = 6.5x3\n", ("a1",))
    with pytest.raises(ValueError):
        noise.parse_figures("a1 = nan\n", ("a1",))
    with pytest.raises(ValueError):
        noise.parse_figures("a1 = 0\n", ("a1",))


# capacitors from the netlist

def test_spice_numbers():
    assert noise.spice_number("5.7u") == pytest.approx(5.7e-6)
    assert noise.spice_number("50f") == pytest.approx(50e-15)
    assert noise.spice_number("1meg") == pytest.approx(1e6)
    assert noise.spice_number("2.5") == pytest.approx(2.5)
    with pytest.raises(ValueError):
        noise.spice_number("u5")


def test_c1_pair_read_from_netlist():
    caps = noise.mim_caps((CASES / "disc_core_caps.spice").read_text(),
                          "pophit_disc_core", ("i2p", "i2n"))
    assert len(caps) == 2
    for cap in caps:
        assert cap == pytest.approx(C1_FARAD, rel=1e-6)
    assert C1_FARAD == pytest.approx(49.65e-15, rel=1e-3)


def test_c1_sides_sum_the_units():
    sides = noise.c1_sides((CASES / "disc_core_units.spice").read_text())
    unit = 1.5e-15 * 2.85 ** 2 + 40e-18 * 4 * 2.85
    assert sides[0] == pytest.approx(4 * unit, rel=1e-6)
    assert sides[1] == pytest.approx(3 * unit, rel=1e-6)


def test_c1_side_missing_fails():
    with pytest.raises(ValueError, match="no C1 capacitor on i2n"):
        noise.c1_sides((CASES / "disc_core_units.spice").read_text().replace("i2n", "i2x"))


def test_capacitor_without_size_fails():
    with pytest.raises(ValueError, match="without w or l"):
        noise.mim_caps((CASES / "disc_core_nocap.spice").read_text(),
                       "pophit_disc_core", ("i2p", "i2n"))


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="not found"):
        noise.mim_caps((CASES / "disc_core_caps.spice").read_text(),
                       "pophit_latch", ("i2p",))


# noise arithmetic

def test_ktc_known_answer():
    # two 50 fF samples at 300 K: sqrt(2 kT / C) = 0.407 mV
    assert noise.ktc_differential(50e-15, 300.0) == pytest.approx(0.4070e-3, rel=2e-3)
    with pytest.raises(ValueError):
        noise.ktc_differential(0.0, 300.0)


def test_latch_estimate_known_answer():
    # 4 kT / (5 x 2 fF x 0.3 V) at 300 K
    assert noise.latch_estimate(300.0) == pytest.approx(2.353e-3, rel=2e-3)


def test_combine_both_orders():
    assert noise.combine([3e-4, 4e-4]) == pytest.approx(5e-4)
    assert noise.combine([4e-4, 3e-4]) == pytest.approx(5e-4)
    with pytest.raises(ValueError):
        noise.combine([])
    with pytest.raises(ValueError):
        noise.combine([1e-4, -1e-4])
    with pytest.raises(ValueError):
        noise.combine([1e-4, math.nan])


# the command with a stand-in simulator

FAKE = """#!/bin/sh
case "$2" in
  compare.sp) printf '%s\\n' {compare} ;;
  autozero.sp) printf '%s\\n' {autozero} ;;
  release.sp) printf '%s\\n' {release} ;;
esac
exit {code}
"""


def run_bench(tmp_path, compare, autozero, code=0, env_drop=(), release="'passed = 0.25'"):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE.format(compare=compare, autozero=autozero, release=release, code=code))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    work = tmp_path / "run"
    work.mkdir()
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_DIR=str(work),
               SIGNOFF_HEADER="header.spice", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="26.85",
               SIGNOFF_NETLIST=str(CASES / "disc_core_caps.spice"))
    for name in env_drop:
        env.pop(name)
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True,
                          text=True, timeout=60)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in stdout.splitlines() if " = " in line}


def test_command_known_answer(tmp_path):
    result = run_bench(tmp_path, "'a1 = 5' 'atot = 20' 'out_rms = 4e-3'", "'c1_rms = 1e-3'")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["noise_strobe_mv"] == pytest.approx(0.2, rel=1e-3)
    assert values["noise_az_sampled_mv"] == pytest.approx(0.2, rel=1e-3)
    ktc = math.sqrt(2 * 1.380649e-23 * 300.0 / C1_FARAD) / 5
    latch = 2.353e-3 / 20
    assert values["noise_c1_ktc_mv"] == pytest.approx(ktc * 1e3, rel=2e-3)
    assert values["noise_latch_mv"] == pytest.approx(latch * 1e3, rel=2e-3)
    clamp = 0.25 * math.sqrt(2 * 1.380649e-23 * 300.0 / 107e-15)
    assert values["noise_clamp_mv"] == pytest.approx(clamp * 1e3, rel=2e-3)
    total = math.sqrt(0.2e-3 ** 2 + 0.2e-3 ** 2 + ktc ** 2 + latch ** 2 + clamp ** 2)
    assert values["noise_mv"] == pytest.approx(total * 1e3, rel=2e-3)


def test_command_fails_when_simulation_fails(tmp_path):
    result = run_bench(tmp_path, "'a1 = 5' 'atot = 20' 'out_rms = 4e-3'", "'c1_rms = 1e-3'",
                       code=1)
    assert result.returncode != 0
    assert "noise_mv" not in result.stdout


def test_command_fails_on_missing_figure(tmp_path):
    result = run_bench(tmp_path, "'a1 = 5' 'out_rms = 4e-3'", "'c1_rms = 1e-3'")
    assert result.returncode != 0
    assert "noise_mv" not in result.stdout


def test_command_fails_on_garbled_figure(tmp_path):
    result = run_bench(tmp_path, "'a1 = 5' 'atot = twenty' 'out_rms = 4e-3'", "'c1_rms = 1e-3'")
    assert result.returncode != 0
    assert "noise_mv" not in result.stdout


def test_command_fails_without_release_share(tmp_path):
    result = run_bench(tmp_path, "'a1 = 5' 'atot = 20' 'out_rms = 4e-3'", "'c1_rms = 1e-3'",
                       release="'passed = -'")
    assert result.returncode != 0
    assert "noise_mv" not in result.stdout


def test_command_fails_without_environment(tmp_path):
    result = run_bench(tmp_path, "'a1 = 5'", "'c1_rms = 1e-3'", env_drop=("SIGNOFF_NETLIST",))
    assert result.returncode != 0
