import math
import shutil
from pathlib import Path

import pytest

from tools import crossings

CASES = Path(__file__).resolve().parent / "cases"


def limits():
    rows = crossings.load_config(CASES / "crossings_limits.toml")["spec"]
    return crossings.limits_by_figure(rows)


def run_folder(tmp_path, log=None):
    folder = tmp_path / "spec" / "frontend" / "ss_cold"
    folder.mkdir(parents=True)
    if log:
        shutil.copy(CASES / log, folder / "run.log")
    return folder


def classify(stdout_case, folder, returncode=0):
    run = crossings.Run("frontend", "ss_cold")
    return crossings.classify(run, returncode, (CASES / stdout_case).read_text(), folder)


# Figure parsing

def test_figures_of_a_run_log():
    figures = crossings.parse_figures((CASES / "crossings_run.log").read_text())

    values = {name: figure.values for name, figure in figures.items()}
    assert values == {
        "ivdd": [-5.217935e-11],
        "dec_end": [2.8114e-06, 1.2],
        "ipd_na": [0.0521793],
        "gain_uv_per_e": [112.5],
        "noise_mv": [0.3349],
        "vos1_mv": [-0.0],
        "offset_after_mv": [-3.9795e-03],
    }
    measures = {name for name, figure in figures.items() if figure.measure}
    assert measures == {"ivdd", "dec_end"}


def test_garbled_log_gives_no_figures():
    assert crossings.parse_figures((CASES / "crossings_garbled.log").read_text()) == {}


# Limit comparison

@pytest.mark.parametrize("value, marks", [(59.9, {"missed"}), (60, set()), (112.5, set())])
def test_lower_limit(value, marks):
    assert crossings.misses(value, limits()["frontend.gain_uv_per_e"], "ss_cold") == marks


@pytest.mark.parametrize("value, marks", [
    (0.25, set()), (0.35, {"stretch missed"}), (0.61, {"missed", "stretch missed"})])
def test_upper_limit_and_stretch(value, marks):
    assert crossings.misses(value, limits()["noise.noise_mv"], "ss_cold") == marks


@pytest.mark.parametrize("value, marks", [(0.29, {"missed"}), (0.4, set()), (0.51, {"missed"})])
def test_window(value, marks):
    assert crossings.misses(value, limits()["frontend.vref_v"], "ff_hot_slow_passives") == marks


def test_limit_of_another_corner():
    rows = limits()["chain.ivdd_avg_ua"]

    assert crossings.misses(25, rows, "tt") == {"missed"}
    assert crossings.misses(25, rows, "tt_low_vddd") == {"outside the tt limit"}
    assert crossings.binding(rows, "tt_low_vddd") == []


def test_statistic_is_not_compared():
    rows = limits()["offset.offset_after_mv"]

    assert crossings.misses(40.0, rows, "ss_cold") == set()
    assert crossings.limit_text(rows[0]) == "sigma at most 1.5 over 30 samples, not compared"


def test_nan_misses():
    assert crossings.misses(math.nan, limits()["frontend.gain_uv_per_e"], "tt") == {"missed"}


def test_limit_of_one_corner_shown_beside_the_same_everywhere():
    rows = [{"max": 0, "corners": ["tt"]}, {"max": 0}, {"max": 24, "corners": ["tt"]}]

    assert crossings.shown_limits(rows) == [{"max": 0}, {"max": 24, "corners": ["tt"]}]


def test_rows_without_bounds_are_left_out():
    assert "offset.offset_before_mv" not in limits()


# Runs

def test_good_run(tmp_path):
    run = classify("crossings_ok.txt", run_folder(tmp_path, "crossings_run.log"))

    assert run.status == "ok"
    assert run.figures["gain_uv_per_e"].values == [112.5]
    assert run.netlist == "Schematic of pophit_bias, pophit_preamp, pophit_clamp"


def test_shortened_list_of_figures(tmp_path):
    folder = tmp_path / "spec" / "chain" / "ss_cold"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "crossings_run.log", folder / "run.log")
    stdout = (CASES / "crossings_long.txt").read_text()

    run = crossings.classify(crossings.Run("chain", "ss_cold"), 0, stdout, folder)

    assert run.status == "ok"
    assert run.netlist.endswith("pophit_latch and 1 more")


def test_missed_row_keeps_the_figures(tmp_path):
    run = classify("crossings_missed.txt", run_folder(tmp_path, "crossings_run.log"), returncode=1)

    assert run.status == "ok"
    assert run.figures["noise_mv"].values == [0.3349]


def test_exit_one_without_a_missed_row_fails(tmp_path):
    run = classify("crossings_ok.txt", run_folder(tmp_path, "crossings_run.log"), returncode=1)

    assert run.status == "failed"


def test_missing_log_fails(tmp_path):
    run = classify("crossings_ok.txt", run_folder(tmp_path))

    assert run.status == "failed"
    assert run.figures == {}


def test_garbled_log_fails(tmp_path):
    run = classify("crossings_ok.txt", run_folder(tmp_path, "crossings_garbled.log"))

    assert run.status == "failed"


def test_voided_run(tmp_path):
    run = classify("crossings_void.txt", run_folder(tmp_path, "crossings_run.log"), returncode=1)

    assert run.status == "void"
    assert run.reason.startswith("the measure vb found nothing")
    assert run.figures == {}


@pytest.mark.parametrize("returncode", [2, -9])
def test_crashed_signoff_fails(tmp_path, returncode):
    run = classify("crossings_ok.txt", run_folder(tmp_path, "crossings_run.log"), returncode)

    assert run.status == "failed"


def test_run_that_was_never_made(tmp_path):
    run = crossings.collect(tmp_path, "frontend", "ss_cold")

    assert run.status == "failed"


# Tables

def test_table_names_misses_and_failures(tmp_path):
    good = classify("crossings_ok.txt", run_folder(tmp_path / "a", "crossings_run.log"))
    void = classify("crossings_void.txt", run_folder(tmp_path / "b", "crossings_run.log"), 1)
    good.figures["gain_uv_per_e"].values = [41.0]
    runs = {("frontend", "ss_cold"): good, ("frontend", "tt_low_vddd"): void}

    lines, failures = crossings.bench_table("frontend", ["ss_cold", "tt_low_vddd"], runs, limits())

    gain = next(line for line in lines if line.startswith("| gain_uv_per_e "))
    assert gain == "| gain_uv_per_e | at least 60 | **41** missed | **void** |"
    vref = next(line for line in lines if line.startswith("| vref_v "))
    assert vref == "| vref_v | 0.3 to 0.5 | **not printed** | **void** |"
    assert not any(line.startswith("| dec_end ") for line in lines)
    assert failures == [
        "frontend.gain_uv_per_e = 41 at ss_cold",
        "frontend.vref_v not printed at ss_cold",
        "frontend at tt_low_vddd void: " + void.reason,
    ]


# Default crossings

def test_default_crossings_repeat_ss_cold_then_the_added_corners_in_order():
    limits_config = {"corner": [{"name": "tt"}, {"name": "ss_cold"}, {"name": "ff_hot"}]}
    config = {"corner": limits_config["corner"] + [{"name": "hot_low"}, {"name": "cold_fast"}]}
    assert crossings.default_crossings(config, limits_config) == ["ss_cold", "hot_low", "cold_fast"]


def test_default_crossings_of_the_project_configuration():
    config = crossings.load_config(crossings.CONFIG)
    limits_config = crossings.load_config(crossings.LIMITS)
    assert crossings.default_crossings(config, limits_config) == [
        "ss_cold", "ff_hot_low_supply", "ss_hot_low_supply", "ss_hot_nominal_supply",
        "ss_cold_fast_passives", "ff_hot_slow_passives", "tt_low_vddd"]
