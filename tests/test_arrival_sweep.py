import math
import tomllib
from pathlib import Path

import pytest

from tools import arrival_sweep as sweep

CASES = Path(__file__).resolve().parent / "cases"
ARRIVALS_NS = [ps / 1000 for ps in sweep.ARRIVALS_PS]


def trapezoid(time):
    """A signal of 20 mV that rises from 37.5 to 42.5 ns and falls from 60 to 70 ns."""
    if time <= 37.5 or time >= 70:
        return 0.0
    if time < 42.5:
        return 20.0 * (time - 37.5) / 5
    if time <= 60:
        return 20.0
    return 20.0 * (70 - time) / 10


def synthetic_runs(quiet_mv=-12.0, first=30.0, last=65.0):
    runs = [{"arrival_ps": None, "status": "ok", "margin_mv": quiet_mv, "latch_input_mv": -150.0,
             "hit": False}]
    for ps in sweep.ARRIVALS_PS:
        time = ps / 1000
        runs.append({"arrival_ps": ps, "status": "ok", "margin_mv": quiet_mv + trapezoid(time),
                     "latch_input_mv": 0.0, "hit": first <= time <= last})
    return runs


# one run

def test_run_reads_margin_and_decision():
    result = sweep.run_result(55000, (CASES / "arrival_run.log").read_text())
    assert result["margin_mv"] == pytest.approx(12.3995, abs=1e-3)
    assert result["latch_input_mv"] == pytest.approx(157.8215)
    assert result["hit"] is True


@pytest.mark.parametrize("name", ["arrival_missing.log", "arrival_garbled.log"])
def test_missing_or_garbled_run_fails(name):
    with pytest.raises(ValueError):
        sweep.run_result(55000, (CASES / name).read_text())


def test_undefined_decision_fails():
    text = (CASES / "arrival_run.log").read_text().replace(
        "decided             =  1.200000e+00", "decided             =  6.000000e-01")
    with pytest.raises(ValueError, match="neither level"):
        sweep.run_result(55000, text)


def test_charge_pulse_points():
    assert sweep.charge_points(55000, 360) == "55000p 0 55100p {i_charge} 59900p {i_charge} 60000p 0"
    assert sweep.charge_points(0, 360) == "100p {i_charge} 4900p {i_charge} 5000p 0"
    assert sweep.charge_points(None, 0) == "1n 0"


def test_deck_is_one_thread_with_its_pulse():
    deck = sweep.deck_text(37500, 360, "header.spice", "cells.spice")
    assert deck.splitlines()[0].startswith("PopHit channel")
    assert "set num_threads=1" in deck
    assert ".include header.spice" in deck and ".include cells.spice" in deck
    assert "I_charge in 0 pwl(0 0 37500p 0 37600p {i_charge}" in deck
    assert ".param i_charge = {360 * q_e / 5000p}" in deck
    assert "{{" not in deck


# window and span

def test_live_window_of_a_known_sweep():
    hits = [30 <= time <= 65 for time in ARRIVALS_NS]
    assert sweep.live_window(ARRIVALS_NS, hits) == ((30, 65), [])
    assert sweep.live_window(ARRIVALS_NS[::-1], hits[::-1]) == ((30, 65), [])


def test_live_window_names_a_gap_and_an_empty_sweep():
    hits = [30 <= time <= 65 and time != 50 for time in ARRIVALS_NS]
    assert sweep.live_window(ARRIVALS_NS, hits) == ((30, 65), [50])
    assert sweep.live_window(ARRIVALS_NS, [False] * len(ARRIVALS_NS)) == (None, [])


def test_signal_span_interpolates_both_edges():
    signals = [trapezoid(time) for time in ARRIVALS_NS]
    start, end, full = sweep.signal_span(ARRIVALS_NS, signals)
    assert start == pytest.approx(42.0)
    assert end == pytest.approx(61.0)
    assert full == 20.0
    start, end, _ = sweep.signal_span(ARRIVALS_NS, signals, share=0.5)
    assert (start, end) == (pytest.approx(40.0), pytest.approx(65.0))


def test_signal_span_takes_the_largest_signal_wherever_it_is():
    signals = [trapezoid(time) for time in ARRIVALS_NS]
    early = list(signals)
    early[ARRIVALS_NS.index(45)] = 40.0
    late = list(signals)
    late[ARRIVALS_NS.index(57.5)] = 40.0
    for peaked, time in ((early, 45), (late, 57.5)):
        start, end, full = sweep.signal_span(ARRIVALS_NS, peaked)
        assert full == 40.0
        assert start < time < end
        assert end - start < 5


def test_signal_span_fails_at_the_sweep_ends_and_without_signal():
    with pytest.raises(ValueError, match="end of the sweep"):
        sweep.signal_span(ARRIVALS_NS, [20.0] * len(ARRIVALS_NS))
    with pytest.raises(ValueError, match="not positive"):
        sweep.signal_span(ARRIVALS_NS, [-1.0] * len(ARRIVALS_NS))
    signals = [trapezoid(time) for time in ARRIVALS_NS]
    signals[3] = math.nan
    with pytest.raises(ValueError, match="no signal"):
        sweep.signal_span(ARRIVALS_NS, signals)


# a corner's runs

def test_corner_summary_of_a_known_sweep():
    summary, failures = sweep.corner_summary(synthetic_runs())
    assert failures == []
    assert summary["quiet_margin_mv"] == -12.0
    assert (summary["first_hit_ns"], summary["last_hit_ns"]) == (30, 65)
    assert summary["live_window_ns"] == 35
    assert summary["signal_start_ns"] == pytest.approx(42.0)
    assert summary["signal_end_ns"] == pytest.approx(61.0)
    assert summary["signal_span_ns"] == pytest.approx(19.0)
    assert summary["full_signal_mv"] == pytest.approx(20.0)


def test_a_failed_run_is_a_failure():
    runs = synthetic_runs()
    runs[5] = {"arrival_ps": runs[5]["arrival_ps"], "status": "failed",
               "reason": "ngspice exited with 1"}
    summary, failures = sweep.corner_summary(runs)
    assert failures == ["arrival_10000ps: ngspice exited with 1"]
    assert math.isnan(summary["margin_mv"][ARRIVALS_NS.index(10)])
    assert summary["hit"][ARRIVALS_NS.index(10)] is None
    assert "live_window_ns" not in summary


def test_a_missing_arrival_or_quiet_run_is_a_failure():
    runs = synthetic_runs()
    del runs[10]
    _, failures = sweep.corner_summary(runs)
    assert "the runs do not cover the sweep's arrival times" in failures
    _, failures = sweep.corner_summary(synthetic_runs()[1:])
    assert "no quiet run to refer the signal to" in failures


def test_a_quiet_hit_and_a_sweep_without_hits_are_failures():
    runs = synthetic_runs(first=200, last=300)
    runs[0]["hit"] = True
    _, failures = sweep.corner_summary(runs)
    assert "the quiet row decided a hit" in failures
    assert "no arrival time decided a hit with 360 e-" in failures


# record

def test_record_reads_back_with_its_failures():
    good = sweep.corner_summary(synthetic_runs())
    runs = synthetic_runs()
    runs[3]["status"], runs[3]["reason"] = "failed", "ngspice ran past 600 s"
    bad = sweep.corner_summary(runs)
    results = {"tt": (*good, {"netlists": "schematics"}), "ff_hot": (*bad, {})}
    text = sweep.record_text({"tt": "tt, 1.2 V"}, results, "2026-12-21", "commit abc1234", True)
    assert text.startswith("# Generated by `python3 tools/arrival_sweep.py`")
    record = tomllib.loads(text)
    assert record["failures"] == ["ff_hot: arrival_5000ps: ngspice ran past 600 s"]
    tt, ff_hot = record["corner"]
    assert tt["status"] == "ok" and tt["live_window_ns"] == 35
    assert tt["hit"][ARRIVALS_NS.index(30)] is True
    assert ff_hot["status"] == "failed"
    assert math.isnan(ff_hot["margin_mv"][2])


def test_collect_of_a_corner_never_run(tmp_path):
    summary, failures, _ = sweep.collect("tt", tmp_path)
    assert summary == {}
    assert failures == ["not run"]
