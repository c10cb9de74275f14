import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("rows_bench", ROOT / "benches" / "rows.py")
rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows)

# charges behind tests/cases/rows_run.log
CASE_CHARGES = [360, 0, 1640, 0]


def case_values(name="rows_run.log"):
    text = (CASES / name).read_text()
    return rows.read_measures(text, list(rows.measure_times(len(CASE_CHARGES))))


# pattern

def test_pattern_is_seeded_and_known():
    charges = rows.pattern()
    assert charges == rows.pattern()
    assert len(charges) == 200
    assert set(charges) == set(rows.CHARGES)
    assert charges[:8] == [360, 0, 1640, 0, 16400, 16400, 16400, 16400]


def test_pattern_holds_every_hard_pair():
    assert rows.missing_pairs(rows.pattern()) == []


def test_missing_pairs_are_named():
    assert rows.missing_pairs([16400, 360, 360, 0]) == [(1640, 360), (1640, 0), (16400, 0)]
    with pytest.raises(ValueError, match="after"):
        rows.pattern(rows=4)


def test_expected_decisions():
    assert rows.expected_hits([0, 360, 1640, 16400, 0]) == [False, True, True, True, False]


def test_context_names_neighbours():
    assert rows.context(CASE_CHARGES, 1) == "360 e- after wake-up, before 0 e-"
    assert rows.context(CASE_CHARGES, 3) == "1640 e- after 0 e-, before 0 e-"
    assert rows.context(CASE_CHARGES, 4) == "0 e- after 1640 e-"


# deck

def test_times_match_the_chain_bench():
    times = rows.measure_times(2)
    assert times["hit1"] == 3_665_000
    assert times["release1"] == 3_555_500
    assert times["strobe1"] == 3_604_500
    assert times["hit2"] == 3_765_000
    assert times["strobe2"] == 3_704_500


def test_charge_lands_in_its_own_row():
    pulses = rows.charge_pulses([0, 360, 0, 16400])
    lines = pulses.splitlines()
    assert lines[0] == "+ 3670000p 0 3670100p {i360} 3674900p {i360} 3675000p 0"
    assert lines[1].startswith("+ 3870000p 0 ") and lines[1].endswith(")")
    assert len(lines) == 2


def test_deck_runs_past_the_last_read():
    deck = rows.deck_text([360, 0], "header.spice", "cells.spice")
    assert deck.splitlines()[0].startswith("PopHit")
    assert "tran 1n 3775000p" in deck
    assert "meas tran hit2 find v(hit) at=3765000p" in deck
    assert "{i360}" in deck and "{{" not in deck


# parsing and results

def test_known_answer():
    hits, margins = rows.row_results(case_values(), len(CASE_CHARGES))
    assert hits == [True, False, True, True]
    assert margins == pytest.approx([3.5, -15.5, 19.5, -2.0])

    summary = rows.summarize(CASE_CHARGES, hits, margins)
    assert summary["rows_run"] == 4
    assert summary["wrong_rows"] == [4]
    assert summary["smallest_hit_margin_mv"] == pytest.approx(3.5)
    assert summary["smallest_hit_margin_row"] == 1
    assert summary["largest_miss_margin_mv"] == pytest.approx(-2.0)
    assert summary["largest_miss_margin_row"] == 4

    lines = rows.report(CASE_CHARGES, hits, margins, summary)
    assert "wrong_decisions = 1" in lines
    assert ("wrong row 4: 0 e- after 1640 e-, registered hit where none was expected, "
            "margin -2 mV") in lines


@pytest.mark.parametrize("order", [1, -1])
def test_worst_rows_in_both_orders(order):
    charges = [360, 1640, 0, 0][::order]
    margins = [4.0, 9.0, -12.0, -7.0][::order]
    summary = rows.summarize(charges, rows.expected_hits(charges), margins)
    assert summary["smallest_hit_margin_mv"] == 4.0
    assert summary["largest_miss_margin_mv"] == -7.0
    assert charges[summary["smallest_hit_margin_row"] - 1] == 360
    assert margins[summary["largest_miss_margin_row"] - 1] == -7.0
    assert summary["wrong_rows"] == []


def test_undefined_level_is_wrong():
    assert rows.decision(0.6, 1.2) is None
    assert rows.decision(1.1, 1.2) is True
    assert rows.decision(0.1, 1.2) is False
    summary = rows.summarize([360, 0], [None, None], [3.0, -3.0])
    assert summary["wrong_rows"] == [1, 2]


def test_missing_measure_fails():
    with pytest.raises(ValueError, match="strobe3"):
        case_values("rows_missing.log")


def test_garbled_measure_fails():
    with pytest.raises(ValueError, match="release2"):
        case_values("rows_garbled.log")


def test_repeated_or_infinite_measure_fails():
    text = (CASES / "rows_run.log").read_text()
    names = list(rows.measure_times(len(CASE_CHARGES)))
    with pytest.raises(ValueError, match="twice"):
        rows.read_measures(text + "hit1                =  0.000000e+00\n", names)
    with pytest.raises(ValueError, match="finite"):
        rows.read_measures(text.replace("=  1.350000e-02", "=  nan"), names)


def test_summary_refuses_bad_input():
    with pytest.raises(ValueError):
        rows.summarize([360, 0], [True], [1.0, -1.0])
    with pytest.raises(ValueError):
        rows.summarize([], [], [])
    with pytest.raises(ValueError):
        rows.summarize([360, 1640], [True, True], [1.0, 2.0])


# record

def test_record_reads_the_bench_output():
    from tools import record_rows

    text = (CASES / "rows_command.log").read_text()
    figures, wrong, notes = record_rows.parse_log(text)
    assert figures["wrong_decisions"] == 1
    assert figures["smallest_hit_margin_mv"] == 11.81
    assert figures["largest_miss_margin_row"] == 163
    assert wrong == ["row 41: 360 e- after 16400 e-, before 0 e-, registered none where hit "
                     "was expected, margin -0.5 mV"]
    assert notes[72] == "360 e- after 360 e-, before 360 e-"

    with pytest.raises(ValueError, match="largest_miss_margin_mv"):
        record_rows.parse_log(text.replace("largest_miss_margin_mv = -11.14\n", ""))
    with pytest.raises(ValueError, match="listed"):
        record_rows.parse_log(text.replace("wrong_decisions = 1", "wrong_decisions = 0"))
    with pytest.raises(ValueError, match="not a number"):
        record_rows.parse_log(text.replace("= 11.81", "= 11.8.1"))
