import pytest

from tools import datasheet_plots as plots


TRACE = """\
time_ns clk pd bias_en pre restore hold clamp az thr strobe hit ready
3000 0 0 1 1 0 0 1 1 0 0 0 0
3001 1 0 1 0 1 0 1 1 0 0 0 0
3002 0 0 1 0 1 0 1 1 0 0 0 1
"""


def test_trace_reads_levels_in_order():
    trace = plots.parse_trace("some banner\n" + TRACE)
    assert trace["pre"] == [(3000, 1), (3001, 0), (3002, 0)]
    assert trace["restore"] == [(3000, 0), (3001, 1), (3002, 1)]
    assert trace["ready"][-1] == (3002, 1)


def test_trace_with_unknown_level_fails():
    with pytest.raises(plots.PlotError):
        plots.parse_trace(TRACE.replace("3002 0 0 1 0 1", "3002 0 0 1 x 1"))


def test_trace_without_header_or_samples_fails():
    with pytest.raises(plots.PlotError):
        plots.parse_trace(TRACE.splitlines()[1])
    with pytest.raises(plots.PlotError):
        plots.parse_trace(TRACE.splitlines()[0])


def test_trace_short_line_fails():
    with pytest.raises(plots.PlotError):
        plots.parse_trace(TRACE + "3003 0 0 1\n")


def test_corner_values_picks_the_row(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "charge_gain,tt,80.5,uV/e-,schematic\n"
                      "threshold_step,tt,13.1,mV,schematic\n"
                      "charge_gain,ss_cold,84.6,uV/e-,schematic\n"
                      "charge_gain,ff_hot,69.4,uV/e-,schematic\n")
    assert plots.corner_values(values, "charge_gain") == {"tt": 80.5, "ss_cold": 84.6, "ff_hot": 69.4}
    with pytest.raises(plots.PlotError):
        plots.corner_values(values, "threshold_step")


def test_corner_values_garbled_or_missing_fails(tmp_path):
    values = tmp_path / "values.csv"
    with pytest.raises(plots.PlotError):
        plots.corner_values(values, "charge_gain")
    values.write_text("row,where,value,unit,netlist\ncharge_gain,tt,n/a,uV/e-,schematic\n")
    with pytest.raises(plots.PlotError):
        plots.corner_values(values, "charge_gain")


def test_read_csv_and_figures(tmp_path):
    scurve = tmp_path / "model_scurve.csv"
    scurve.write_text("charge_e,hit_fraction\n190,0.25\n200,0.75\n")
    assert plots.read_csv(scurve, ("charge_e", "hit_fraction"))[1] == {"charge_e": 200.0, "hit_fraction": 0.75}
    with pytest.raises(plots.PlotError):
        plots.read_csv(scurve, ("vth_v",))
    log = tmp_path / "command.log"
    log.write_text("threshold_transistor_e = 200.04\nthreshold_model_e = 194.5\n")
    assert plots.read_figures(log, ("threshold_transistor_e",)) == {"threshold_transistor_e": 200.04}
    log.write_text("threshold_transistor_e = nan?\n")
    with pytest.raises(plots.PlotError):
        plots.read_figures(log, ("threshold_transistor_e",))
