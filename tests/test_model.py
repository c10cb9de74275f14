import importlib.util
import math
import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "model.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("model_bench", SCRIPT)
enc = load("enc_tool", ROOT / "tools" / "enc.py")

WINDOW = 50e-9


# double-sampled noise

def test_white_noise_doubles_over_the_band():
    # 4 sin^2 averages 2, so a white density S over B >> 1/T gives 2 S B
    freqs = np.geomspace(1.0, 10e9, 201)
    density = np.full_like(freqs, 10e-9)
    expected = math.sqrt(2 * (10e-9) ** 2 * 10e9)
    assert model.cds_noise(freqs, density, WINDOW) == pytest.approx(expected, rel=5e-3)


def test_single_pole_closed_form():
    # S0 / (1 + (f/fp)^2) weighted by 4 sin^2(pi f T) integrates to S0 pi fp (1 - exp(-2 pi fp T))
    pole = 10e6
    freqs = np.geomspace(1.0, 1e12, 241)
    density = 20e-9 / np.sqrt(1 + (freqs / pole) ** 2)
    expected = 20e-9 * math.sqrt(math.pi * pole * (1 - math.exp(-2 * math.pi * pole * WINDOW)))
    assert model.cds_noise(freqs, density, WINDOW) == pytest.approx(expected, rel=1e-2)


def test_slow_pole_closed_form():
    # a pole at 10 kHz, far below 1/T, leaves only sqrt(2 pi fp T) of the doubled rms
    pole = 10e3
    freqs = np.geomspace(1.0, 1e12, 241)
    density = 1e-6 / np.sqrt(1 + (freqs / pole) ** 2)
    expected = 1e-6 * math.sqrt(math.pi * pole * (1 - math.exp(-2 * math.pi * pole * WINDOW)))
    assert model.cds_noise(freqs, density, WINDOW) == pytest.approx(expected, rel=2e-2)
    assert expected < 0.1 * math.sqrt((1e-6) ** 2 * math.pi * pole / 2)


def test_longer_window_passes_more_of_a_pole():
    pole = 1e6
    freqs = np.geomspace(1.0, 1e12, 241)
    density = 1e-6 / np.sqrt(1 + (freqs / pole) ** 2)
    short = model.cds_noise(freqs, density, 10e-9)
    long = model.cds_noise(freqs, density, 100e-9)
    assert long > 2 * short


def test_bad_noise_density_fails():
    freqs = np.geomspace(1.0, 1e9, 50)
    with pytest.raises(model.BenchError):
        model.cds_noise(freqs, np.where(freqs > 1e6, np.nan, 1e-8), WINDOW)
    with pytest.raises(model.BenchError):
        model.cds_noise(freqs, np.zeros_like(freqs), WINDOW)
    with pytest.raises(model.BenchError):
        model.cds_noise(freqs[::-1], np.full_like(freqs, 1e-8), WINDOW)


def test_band_noise_known_answer():
    freqs = np.linspace(0, 1e9, 1001)
    density = np.full_like(freqs, 3e-8)
    assert model.band_noise(freqs, density, 5e8) == pytest.approx(3e-8 * math.sqrt(5e8), rel=1e-6)


# S-curve

def test_crossing_interpolates():
    points = [(100, 0.2), (110, 0.4), (120, 0.6), (130, 0.9)]
    assert model.crossing(points) == pytest.approx(115.0)


def test_crossing_sorts_its_points():
    points = [(120, 0.6), (100, 0.2), (130, 0.9), (110, 0.4)]
    assert model.crossing(points) == pytest.approx(115.0)


def test_falling_curve_fails():
    with pytest.raises(model.BenchError):
        model.crossing([(100, 0.9), (110, 0.6), (120, 0.4), (130, 0.1)])


def test_curve_without_crossing_fails():
    with pytest.raises(model.BenchError):
        model.crossing([(100, 0.0), (110, 0.1), (120, 0.3)])
    with pytest.raises(model.BenchError):
        model.crossing([(100, 0.6), (110, 0.8)])


# fake hits

def test_fake_hit_known_answers():
    assert model.fake_hit(6.0, 2.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert model.fake_hit(6.0, 1.0) == pytest.approx(9.866e-10, rel=1e-3)
    assert model.fake_hit(0.0, 1.0) == pytest.approx(0.5)
    with pytest.raises(model.BenchError):
        model.fake_hit(6.0, 0.0)


def test_margin_inverts_fake_hit():
    for probability in (1e-2, 1e-3, 1e-9):
        margin = model.margin_for(probability, 2.5)
        assert model.fake_hit(margin, 2.5) == pytest.approx(probability, rel=1e-6)
    assert model.margin_for(1e-3, 2.0) == pytest.approx(2 * 3.0902, rel=1e-4)


def test_counts_agree_within_counting_error():
    assert model.counts_agree(140, 15000, 0.01)
    assert model.counts_agree(165, 15000, 0.01)
    assert not model.counts_agree(300, 15000, 0.01)
    assert not model.counts_agree(75, 15000, 0.01)


# agreement

def test_error_in_both_orders():
    assert model.error_pct(190.0, 200.0) == pytest.approx(-5.0)
    assert model.error_pct(200.0, 190.0) == pytest.approx(5.2632, rel=1e-4)
    with pytest.raises(model.BenchError):
        model.error_pct(190.0, 0.0)


# ngspice output

def test_figures_read():
    text = "junk\ngain_uv_per_e = 80.54\n drift_mv = -1.1975 \nthreshold_step_mv = 1.312e+01\n"
    values = model.read_figures(text, ("gain_uv_per_e", "drift_mv", "threshold_step_mv"),
                                positive=("gain_uv_per_e",))
    assert values == {"gain_uv_per_e": 80.54, "drift_mv": -1.1975, "threshold_step_mv": 13.12}


def test_figures_missing_or_garbled_fail():
    with pytest.raises(model.BenchError, match="drift_mv"):
        model.read_figures("gain_uv_per_e = 80\n", ("gain_uv_per_e", "drift_mv"))
    with pytest.raises(model.BenchError):
        model.read_figures("gain_uv_per_e = 8O.5\n", ("gain_uv_per_e",))
    with pytest.raises(model.BenchError):
        model.read_figures("gain_uv_per_e = nan\n", ("gain_uv_per_e",))
    with pytest.raises(model.BenchError):
        model.read_figures("gain_uv_per_e = -80\n", ("gain_uv_per_e",), positive=("gain_uv_per_e",))
    with pytest.raises(model.BenchError, match="twice"):
        model.read_figures("gain_uv_per_e = 80\ngain_uv_per_e = 81\n", ("gain_uv_per_e",))


def test_spice_failures_found():
    assert model.spice_failures((CASES / "model_spice_failed.log").read_text())
    assert model.spice_failures((CASES / "model_spice_timestep.log").read_text())
    assert model.spice_failures((CASES / "model_spice_clean.log").read_text()) == []


def test_noise_summary_read():
    totals = model.read_noise_totals((CASES / "model_noise_summary.log").read_text())
    assert totals["onoise_total"] == pytest.approx(1.0251377757e-3)


def test_negative_noise_contribution_fails():
    with pytest.raises(model.BenchError, match="negative"):
        model.read_noise_totals((CASES / "model_noise_negative.log").read_text())
    with pytest.raises(model.BenchError):
        model.read_noise_totals("onoise_total_n.xpre.xmin = 1e-9\n")


def test_waveform_table_garbled_or_missing_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.read_table(CASES / "model_wrdata_garbled.txt", 3)
    with pytest.raises(model.BenchError):
        model.read_table(CASES / "model_wrdata_nan.txt", 3)
    with pytest.raises(model.BenchError):
        model.read_table(tmp_path / "absent.txt", 3)


def test_frontend_deck_takes_signoff_cells():
    source = (ROOT / "benches" / "frontend.sp").read_text()
    text = model.frontend_deck(source, "/run/header.spice", "/run/cells.spice", "nodes.txt")
    lines = text.splitlines()
    assert lines[0] == source.splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any(line.startswith(".include spice/") for line in lines)
    assert any(line.startswith("save ") and line.endswith(" v(nr)") for line in lines)
    assert "wrdata nodes.txt v(nc) v(nr)" in lines
    with pytest.raises(model.BenchError):
        model.frontend_deck(source.replace(".include spice/", "* "), "h", "n", "x")


def test_frontend_threshold_voltage_read():
    source = (ROOT / "benches" / "frontend.sp").read_text()
    assert model.deck_parameter(source, r"^Vvth\s.*\s(\S+)\)\s*$", "VTH") == pytest.approx(0.17)
    with pytest.raises(model.BenchError):
        model.deck_parameter("no such line", r"^Vvth\s.*\s(\S+)\)\s*$", "VTH")


# Icarus output

def test_points_read():
    points = model.read_points((CASES / "model_points_ok.txt").read_text(), 4, 1000)
    assert points[1] == (190.0, 0.4)
    assert model.crossing(points) == pytest.approx(193.333, rel=1e-5)


def test_short_or_unknown_points_fail():
    with pytest.raises(model.BenchError, match="2 of 4"):
        model.read_points((CASES / "model_points_short.txt").read_text(), 4, 1000)
    with pytest.raises(model.BenchError, match="unknown"):
        model.read_points((CASES / "model_points_unknown.txt").read_text(), 2, 1000)
    with pytest.raises(model.BenchError, match="rows"):
        model.read_points((CASES / "model_points_ok.txt").read_text(), 4, 2000)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_model_without_noise_steps_at_its_threshold(tmp_path):
    # (72 x 0.18 + 2.04) / 0.08 = 187.5 e-; the charge must fall inside the row's window
    binary = model.compile_model(tmp_path)
    args = model.model_args({"gain_uv_per_e": 80.0, "threshold_mv_per_v": 72.0,
                             "offset_mv": -2.04, "noise_mv": 0.0, "seed": 1})
    points = model.run_model(binary, args, 180.0, 5.0, 4, 10, 0.18)
    assert [fraction for _, fraction in points] == [0.0, 0.0, 1.0, 1.0]
    assert model.crossing(points) == pytest.approx(187.5)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_model_without_plusarg_fails(tmp_path):
    binary = model.compile_model(tmp_path)
    args = model.model_args({"gain_uv_per_e": 80.0, "threshold_mv_per_v": 72.0,
                             "offset_mv": 2.04, "seed": 1})
    with pytest.raises(model.BenchError):
        model.run_model(binary, args, 180.0, 5.0, 4, 10, 0.18)


# the command with a stand-in simulator

def test_command_fails_when_ngspice_fails(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\necho 'gain_uv_per_e = 80'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    work = tmp_path / "run"
    work.mkdir()
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", SIGNOFF_DIR=str(work),
               SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice",
               SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
    assert "threshold_error_pct" not in result.stdout


def test_command_fails_without_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
    assert "threshold_error_pct" not in result.stdout


# equivalent noise charge record

ENC_LOG = ("noise_preamp_mv = 2.0346\nnoise_input_mv = 2.0682\nenc_e = 25.261\n"
           "enc_total_e = 25.68\ngain_uv_per_e = 80.543\n")


def test_enc_figures_read():
    figures = enc.parse_figures("model tt\n" + ENC_LOG)
    assert figures["enc_e"] == pytest.approx(25.261)
    assert figures["gain_uv_per_e"] == pytest.approx(80.543)


def test_enc_missing_or_garbled_fails():
    with pytest.raises(ValueError, match="enc_e"):
        enc.parse_figures(ENC_LOG.replace("enc_e = 25.261\n", ""))
    with pytest.raises(ValueError):
        enc.parse_figures(ENC_LOG.replace("25.261", "25.2.61"))
    with pytest.raises(ValueError):
        enc.parse_figures(ENC_LOG.replace("25.261", "nan"))
    with pytest.raises(ValueError, match="twice"):
        enc.parse_figures(ENC_LOG + "enc_e = 30\n")


def test_enc_failed_corner_is_recorded(tmp_path, monkeypatch):
    monkeypatch.setattr(enc, "ROOT", tmp_path)
    folder = tmp_path / "out" / "tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(ENC_LOG)
    good = enc.collect("tt", "out", 0, "")
    failed = enc.collect("ss_cold", "out", 1, "model ss_cold: the command exited with 1\n")
    assert good["status"] == "ok" and good["enc_e"] == pytest.approx(25.261)
    assert good["netlists"] == "unknown netlists"
    assert failed["status"] == "failed" and "exited with 1" in failed["reason"]

    text = enc.record_text([good, failed], "commit abc1234 with uncommitted changes to x",
                           "2000-01-01", "build/enc")
    assert text.startswith("# Generated by tools/enc.py (make enc)")
    import tomllib
    record = tomllib.loads(text)
    assert record["commit"] == "abc1234" and record["clean"] is False
    assert [corner["status"] for corner in record["corner"]] == ["ok", "failed"]


def test_enc_clean_tree():
    clean = enc.record_text([], "commit abc1234", "2026-12-21", "build/enc")
    assert 'commit = "abc1234"' in clean and "clean = true" in clean
    dirty = enc.record_text([], "commit abc1234 with uncommitted changes to README.md",
                            "2026-12-21", "build/enc")
    assert 'commit = "abc1234"' in dirty and "clean = false" in dirty
    outside = enc.record_text([], "outside a git checkout", "2026-12-21", "build/enc")
    assert 'commit = ""' in outside and "clean = false" in outside


# hold operating point and the noise on NC - NR

def test_hold_point_within_bounds_passes_in_both_signs():
    for error in (0.0, 4.9, -4.9):
        model.check_hold_point(error)


def test_hold_point_beyond_bounds_fails():
    for error in (5.1, -5.1, 380.0, float("nan")):
        with pytest.raises(model.BenchError, match="restore level"):
            model.check_hold_point(error)


def test_enc_total_known_answer():
    assert model.enc_total(1.2, 80.0) == pytest.approx(15.0)
    assert model.enc_total(2.4, 80.0) == pytest.approx(30.0)
    with pytest.raises(model.BenchError):
        model.enc_total(1.2, 0.0)
    with pytest.raises(model.BenchError):
        model.enc_total(float("nan"), 80.0)


def test_noise_deck_holds_in_at_its_restore_level_and_reads_nc_minus_nr():
    text = model.NOISE_DECK.format(header="h", netlist="n", vth=0.18, f_low=1, f_high=1e11,
                                   f_cap=1e10)
    assert "noise v(nc,nr) vsensor" in text
    assert "noise v(nc) " not in text
    assert "Lhold in in_series 1e12" in text
    assert "alterparam in_level = $restore_level" in text
    assert 'echo "out_hold_error_mv = $&out_error"' in text
    assert "wrdata hold_devices.txt all" in text
    # the holder's series resistance is 1 Tohm in restore and 1 ohm in hold
    assert "{1t*restore_on + 1*(1-restore_on)}" in text


def test_channel_window_on_nc_minus_nr():
    assert "let input = v(xdut.nc) - v(xdut.nr)" in model.CHANNEL_DECK
    assert "find input at={probe_at[40.5]}" in model.CHANNEL_DECK


def test_model_noise_is_the_input_noise():
    figures = {"gain_uv_per_e": 80.0, "threshold_mv_per_v": 65.0, "offset_mv": -1.0,
               "noise_input_mv": 1.1}
    assert model.model_parameters(figures)["noise_mv"] == 1.1


def test_enc_reads_the_total():
    assert enc.parse_figures(ENC_LOG)["enc_total_e"] == pytest.approx(25.68)
    with pytest.raises(ValueError, match="enc_total_e"):
        enc.parse_figures(ENC_LOG.replace("enc_total_e = 25.68\n", ""))


FRONTEND_LOG = ("gain_uv_per_e = 87.82\nthreshold_step_mv = 13.31\n"
                "threshold_step_input_mv = 11.74\ndrift_mv = -1.29\ndrift_input_mv = -1.01\n")


def test_frontend_reads_the_figures_on_nc_minus_nr(tmp_path, monkeypatch):
    (tmp_path / "frontend_nodes.txt").write_text(
        "time v(nc) v(nr)\n0 0.34 0.34\n1e-9 0.34 0.34\n")
    monkeypatch.setattr(model, "run_spice", lambda folder, name, text: FRONTEND_LOG)
    figures, vth, hit_e, row_start, nodes = model.frontend(tmp_path, "h", "n")
    assert figures["threshold_step_input_mv"] == pytest.approx(11.74)
    assert figures["drift_input_mv"] == pytest.approx(-1.01)
    assert vth == pytest.approx(0.17)
    assert hit_e == pytest.approx(360, rel=1e-3)

    monkeypatch.setattr(model, "run_spice", lambda folder, name, text: FRONTEND_LOG.replace(
        "threshold_step_input_mv = 11.74\n", ""))
    with pytest.raises(model.BenchError, match="threshold_step_input_mv"):
        model.frontend(tmp_path, "h", "n")
