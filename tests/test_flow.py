import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SLOW = (CASES / "flow_sta_slow.log").read_text()
FAST = (CASES / "flow_sta_fast.log").read_text()


# timing reports

def test_known_slacks_at_each_corner():
    assert flow.parse_slacks(SLOW) == {"setup": 0.6757, "hold": 0.2306}
    assert flow.parse_slacks(FAST) == {"setup": 1.3471, "hold": 0.1447}


def test_worst_is_picked_in_either_order():
    slow, fast = flow.parse_slacks(SLOW), flow.parse_slacks(FAST)
    for slacks in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst_corner(slacks, "setup") == (0.6757, "slow")
        assert flow.worst_corner(slacks, "hold") == (0.1447, "fast")


def test_negative_slack_keeps_its_sign():
    text = SLOW.replace("worst slack min 0.2306", "worst slack min -0.2306")
    slacks = {"slow": flow.parse_slacks(text), "fast": flow.parse_slacks(FAST)}
    assert flow.worst_corner(slacks, "hold") == (-0.2306, "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 0.6757\n", ""),
    ("worst slack min 0.2306", "worst slack min 0.23.06"),
    ("worst slack max 0.6757", "worst slack max INF"),
    ("worst slack max 0.6757", "worst slack max 1e+30"),
    ("sta finished\n", ""),
    ("Found 0 unannotated drivers.", "Found 3 unannotated drivers."),
    ("Found 0 partially unannotated drivers.\n", ""),
    ("check_setup begin\n", "check_setup begin\nWarning: There is 1 input port missing set_input_delay.\n"),
    ("check_setup end\n", ""),
])
def test_incomplete_or_garbled_timing_report_fails(old, new):
    assert old in SLOW
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(SLOW.replace(old, new))


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_corner({}, "setup")


# flow metrics

def test_route_and_size_from_metrics():
    assert flow.route_violations(flow.read_metrics(CASES / "flow_route.json")) == (0, 0)
    cells, area = flow.design_size(flow.read_metrics(CASES / "flow_report.json"))
    assert (cells, area) == (122, pytest.approx(4256.58))


def test_missing_or_garbled_metric_fails(tmp_path):
    metrics = json.loads((CASES / "flow_route.json").read_text())
    assert flow.route_violations({**metrics, "detailedroute__route__drc_errors": 7}) == (7, 0)
    for broken in ({k: v for k, v in metrics.items() if k != "detailedroute__route__drc_errors"},
                   {**metrics, "detailedroute__antenna__violating__nets": "N/A"},
                   {**metrics, "detailedroute__route__drc_errors": 1.5}):
        with pytest.raises(flow.FlowError):
            flow.route_violations(broken)
    (tmp_path / "cut.json").write_text((CASES / "flow_route.json").read_text()[:40])
    with pytest.raises(flow.FlowError):
        flow.read_metrics(tmp_path / "cut.json")
    with pytest.raises(flow.FlowError):
        flow.read_metrics(tmp_path / "absent.json")


# KLayout DRC

def test_drc_markers_counted():
    assert flow.drc_markers(CASES / "flow_drc_clean.lyrdb") == 0
    assert flow.drc_markers(CASES / "flow_drc_markers.lyrdb") == 3


def test_garbled_or_foreign_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.drc_markers(CASES / "flow_drc_garbled.lyrdb")
    (tmp_path / "other.lyrdb").write_text("<?xml version='1.0'?><svg></svg>")
    with pytest.raises(flow.FlowError):
        flow.drc_markers(tmp_path / "other.lyrdb")
    with pytest.raises(flow.FlowError):
        flow.drc_markers(tmp_path / "absent.lyrdb")


def test_drc_log_needs_both_decks():
    main = "KLayout DRC run for tables 'main' completed in 15.13 seconds\n"
    extra = "KLayout DRC run for maximum ruleSet completed in 46.43 seconds\n"
    flow.check_drc_log(main + extra)
    for text in (main, extra, ""):
        with pytest.raises(flow.FlowError):
            flow.check_drc_log(text)
