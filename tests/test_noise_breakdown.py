import importlib.util
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("noise_breakdown",
                                              ROOT / "tools" / "noise_breakdown.py")
breakdown = importlib.util.module_from_spec(spec)
spec.loader.exec_module(breakdown)

WINDOW = 50e-9
BAND = 1e10


def white(density):
    # a white density over a band far above 1/T doubles in power through the double sampling
    return density * math.sqrt(2 * BAND)


# grouping

def test_instance_paths():
    assert breakdown.instance("onoise_n.xpre.xmin.nsg13_lv_nmos") == "xpre.xmin"
    assert breakdown.instance("onoise_r.xbias.xcvbn.r1") == "xbias.xcvbn"
    assert breakdown.instance("onoise_n.xdisc.x37.nsg13_lv_pmos") == "xdisc.x37"
    assert breakdown.instance("onoise_rhold_nc") == "rhold_nc"
    with pytest.raises(breakdown.BenchError):
        breakdown.instance("inoise_spectrum")


def test_groups_known_answers():
    assert breakdown.group_of("xpre.xmin") == "input"
    assert breakdown.group_of("xpre.xmload") == "load_cascode"
    assert breakdown.group_of("xpre.xmcas") == "load_cascode"
    assert breakdown.group_of("xbias.xmld") == "bias"
    assert breakdown.group_of("xbias.xcvbpl") == "bias"
    assert breakdown.group_of("xpre.xmfb") == "feedback"
    assert breakdown.group_of("xpre.xmdum") == "feedback"
    assert breakdown.group_of("xclamp.xmtv") == "threshold_switches"
    assert breakdown.group_of("xclamp.xmts") == "threshold_switches"
    assert breakdown.group_of("xclamp.xmcn") == "clamp"
    assert breakdown.group_of("xdisc.x37") == "discriminator"
    assert breakdown.group_of("xpre.xmclp") == "other"
    assert breakdown.group_of("xpre.xmin2") == "other"
    assert breakdown.group_of("rhold_nc") == "other"


def test_device_totals_leave_out_their_sources():
    names = ["frequency", "inoise_spectrum", "onoise_n.xpre.xmin.nsg13_lv_nmos",
             "onoise_n.xpre.xmin.nsg13_lv_nmos_flicker", "onoise_n.xpre.xmin.nsg13_lv_nmos_idid",
             "onoise_rhold_nc", "onoise_rhold_nc_thermal", "onoise_renb_thermal",
             "onoise_spectrum"]
    devices = breakdown.device_columns(names)
    assert devices == {"xpre.xmin": "onoise_n.xpre.xmin.nsg13_lv_nmos",
                       "rhold_nc": "onoise_rhold_nc", "renb_thermal": "onoise_renb_thermal"}
    with pytest.raises(breakdown.BenchError):
        breakdown.device_columns(["frequency", "onoise_spectrum"])


# arithmetic

def test_known_answer_from_a_case():
    freqs, spectra = breakdown.read_spectra(CASES / "noise_breakdown_devices.txt")
    result = breakdown.breakdown(freqs, spectra, WINDOW)
    assert result["total"] == pytest.approx(white(50e-9), rel=5e-3)
    assert result["groups"]["input"] == pytest.approx(white(30e-9), rel=5e-3)
    assert result["groups"]["bias"] == pytest.approx(white(40e-9), rel=5e-3)
    for name in ("load_cascode", "feedback", "threshold_switches", "clamp", "discriminator",
                 "other"):
        assert result["groups"][name] == 0
    assert result["sum"] == pytest.approx(result["total"], rel=1e-3)
    assert set(result["devices"]) == {"xpre.xmin", "xbias.xmld", "xclamp.xmts", "xclamp.xct",
                                      "rhold_nc"}
    breakdown.check_sum(result)


def test_parts_that_do_not_add_up_fail():
    with pytest.raises(breakdown.BenchError, match="add up"):
        breakdown.check_sum({"total": 1.0, "sum": 0.9})
    with pytest.raises(breakdown.BenchError, match="add up"):
        breakdown.check_sum({"total": 1.0, "sum": 1.05})
    breakdown.check_sum({"total": 1.0, "sum": 1.005})


def test_window_power_of_silence_and_of_a_pole():
    freqs = np.geomspace(1.0, 1e12, 241)
    assert breakdown.window_power(freqs, np.zeros_like(freqs), WINDOW) == 0
    pole = 10e6
    density = 20e-9 / np.sqrt(1 + (freqs / pole) ** 2)
    expected = (20e-9) ** 2 * math.pi * pole * (1 - math.exp(-2 * math.pi * pole * WINDOW))
    assert breakdown.window_power(freqs, density, WINDOW) == pytest.approx(expected, rel=2e-2)


def test_garbled_or_missing_spectra_fail(tmp_path):
    with pytest.raises(breakdown.BenchError, match="not numbers"):
        breakdown.read_spectra(CASES / "noise_breakdown_garbled.txt")
    with pytest.raises(breakdown.BenchError, match="cannot read"):
        breakdown.read_spectra(tmp_path / "absent.txt")
    text = (CASES / "noise_breakdown_devices.txt").read_text()
    without_total = tmp_path / "without_total.txt"
    without_total.write_text(text.replace("onoise_spectrum", "onoise_elsewhere"))
    with pytest.raises(breakdown.BenchError, match="onoise_spectrum"):
        breakdown.read_spectra(without_total)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line.rsplit(" ", 1)[0] if number == 5 else line
                               for number, line in enumerate(text.splitlines())) + "\n")
    with pytest.raises(breakdown.BenchError, match="columns"):
        breakdown.read_spectra(short)


# bench log and record

LOG = """noise_total_mv = 1.6738
noise_sum_mv = 1.6734
noise_input_mv = 0.7212
noise_load_cascode_mv = 1.2782
noise_bias_mv = 0.5947
noise_feedback_mv = 0.0377
noise_threshold_switches_mv = 0.1874
noise_clamp_mv = 0.0323
noise_discriminator_mv = 0.4872
noise_other_mv = 0.1338
device xpre.xmload load_cascode 1.2302
device xpre.xmin input 0.7212
"""


def test_log_read():
    figures, devices = breakdown.parse_log(LOG)
    assert figures["noise_load_cascode_mv"] == pytest.approx(1.2782)
    assert figures["noise_total_mv"] == pytest.approx(1.6738)
    assert devices[0] == ("xpre.xmload", "load_cascode", 1.2302)


def test_log_missing_or_garbled_fails():
    with pytest.raises(ValueError, match="noise_clamp_mv"):
        breakdown.parse_log(LOG.replace("noise_clamp_mv = 0.0323\n", ""))
    with pytest.raises(ValueError):
        breakdown.parse_log(LOG.replace("0.0323", "0.03.23"))
    with pytest.raises(ValueError):
        breakdown.parse_log(LOG.replace("0.0323", "-0.0323"))
    with pytest.raises(ValueError, match="twice"):
        breakdown.parse_log(LOG + "noise_input_mv = 0.8\n")
    with pytest.raises(ValueError):
        breakdown.parse_log(LOG.replace("1.6738", "0"))


def test_failed_corner_is_recorded(tmp_path, monkeypatch):
    monkeypatch.setattr(breakdown, "ROOT", tmp_path)
    folder = tmp_path / "out" / "tt" / "spec" / "noise_breakdown" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(LOG)
    good = breakdown.collect("tt", "out", 0, "")
    failed = breakdown.collect("ss_cold", "out", 1,
                               "noise_breakdown: OUT in hold sits 397 mV from its restore level\n")
    assert good["status"] == "ok" and good["input_mv"] == pytest.approx(0.7212)
    assert good["devices"][0].startswith("xpre.xmload (load_cascode)")
    assert failed["status"] == "failed" and "397 mV" in failed["reason"]

    text = breakdown.record_text([good, failed], "commit abc1234", "2000-01-01",
                                 "build/noise_breakdown")
    assert text.startswith("# Generated by tools/noise_breakdown.py (make noise-breakdown)")
    record = tomllib.loads(text)
    assert record["commit"] == "abc1234" and record["clean"] is True
    assert [corner["status"] for corner in record["corner"]] == ["ok", "failed"]
    assert record["corner"][0]["sum_mv"] == pytest.approx(1.6734, rel=1e-3)
