import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


# testbench output

def test_counts_of_a_clean_run():
    counts = logic.parse_counts(case("logic_tb_clean.log"), logic.LOGIC_FIGURES)
    assert counts["failures"] == 0
    assert counts["rows"] == 3255
    assert counts["cycles"] == 47189
    assert counts["decisions_checked"] == 2527
    assert counts["clock_stops"] == 20
    reset = logic.parse_counts(case("logic_reset_clean.log"), logic.RESET_FIGURES)
    assert reset == {"unknown_outputs": 0, "reset_cycles": 422}


def test_counts_of_the_planted_fault():
    counts = logic.parse_counts(case("logic_tb_fault.log"), logic.LOGIC_FIGURES)
    assert counts["failures"] == 35186
    reset = logic.parse_counts(case("logic_reset_fault.log"), logic.RESET_FIGURES)
    assert reset["unknown_outputs"] == 553


def test_a_missing_count_fails():
    text = case("logic_tb_clean.log").replace("failures = 0\n", "")
    with pytest.raises(ValueError, match="not printed: failures"):
        logic.parse_counts(text, logic.LOGIC_FIGURES)
    text = case("logic_reset_clean.log").replace("reset_cycles", "reset_cycle")
    with pytest.raises(ValueError, match="reset_cycles"):
        logic.parse_counts(text, logic.RESET_FIGURES)


@pytest.mark.parametrize("garbled", ["failures = x", "failures = -1", "failures = 2.5",
                                     "failures = 12abc", "failures = "])
def test_a_garbled_count_fails(garbled):
    text = case("logic_tb_clean.log").replace("failures = 0", garbled)
    with pytest.raises(ValueError, match="failures"):
        logic.parse_counts(text, logic.LOGIC_FIGURES)


def test_a_count_printed_twice_fails():
    text = case("logic_tb_clean.log") + "failures = 0\n"
    with pytest.raises(ValueError, match="twice"):
        logic.parse_counts(text, logic.LOGIC_FIGURES)


def test_a_run_cut_short_fails():
    counts = logic.parse_counts(case("logic_tb_clean.log"), logic.LOGIC_FIGURES)
    logic.check_least(counts, logic.LOGIC_LEAST, "logic_tb")
    for name in ("rows", "cycles", "clock_stops"):
        short = dict(counts, **{name: logic.LOGIC_LEAST[name] - 1})
        with pytest.raises(ValueError, match=name):
            logic.check_least(short, logic.LOGIC_LEAST, "logic_tb")
    with pytest.raises(ValueError, match="reset_cycles"):
        logic.check_least({"unknown_outputs": 0, "reset_cycles": 421}, logic.RESET_LEAST,
                          "reset_tb")


# model plusargs

def test_plusargs_are_read_in_order():
    assert logic.read_plusargs(CASES / "logic_model.args") == [
        "+gain_uv_per_e=75", "+threshold_mv_per_v=72", "+offset_mv=-1.2", "+noise_mv=1.5",
        "+seed=1"]


@pytest.mark.parametrize("text, message", [
    ("+gain_uv_per_e=75\n+threshold_mv_per_v=72\n+offset_mv=-1.2\n+seed=1\n", "noise_mv"),
    ("+gain_uv_per_e=75\nthreshold_mv_per_v=72\n", "not a \\+name=value"),
    ("+gain_uv_per_e=75 uV\n", "not a \\+name=value"),
    ("+gain_uv_per_e=fast\n", "not a number"),
    ("+seed=1\n+seed=2\n", "twice"),
])
def test_bad_plusargs_fail(tmp_path, text, message):
    path = tmp_path / "model.args"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        logic.read_plusargs(path)


def test_missing_plusargs_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--args", str(tmp_path / "absent.args")]) == 1
    assert "missing" in capsys.readouterr().err


# the bench around its testbenches

def fake_runs(monkeypatch, outputs):
    def run_testbench(folder, name, source, plusargs):
        assert "+noise_mv=1.5" in plusargs
        return outputs[name]
    monkeypatch.setattr(logic, "run_testbench", run_testbench)


def test_bench_prints_both_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake_runs(monkeypatch, {"logic_tb": case("logic_tb_fault.log"),
                            "reset_tb": case("logic_reset_fault.log")})
    assert logic.main(["--args", str(CASES / "logic_model.args")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["failures = 35186", "unknown_outputs = 553"]
    assert "reset_cycles = 422" in lines


def test_bench_fails_without_the_reset_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    reset = case("logic_reset_clean.log").replace("unknown_outputs = 0\n", "")
    fake_runs(monkeypatch, {"logic_tb": case("logic_tb_clean.log"), "reset_tb": reset})
    assert logic.main(["--args", str(CASES / "logic_model.args")]) == 1
    captured = capsys.readouterr()
    assert "unknown_outputs" in captured.err
    assert "failures =" not in captured.out
