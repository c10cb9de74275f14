import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("sequencer_current",
                                              ROOT / "tools" / "sequencer_current.py")
current = importlib.util.module_from_spec(spec)
spec.loader.exec_module(current)

LIBRARY = current.subckt_pins((CASES / "sequencer_current_cells.spice").read_text())
RUN_LOG = (CASES / "sequencer_current_run.log").read_text()


def tiny():
    _, ports, instances = current.parse_verilog((CASES / "sequencer_current_gates.v").read_text())
    caps = current.parse_spef((CASES / "sequencer_current_gates.spef").read_text())
    return ports, instances, caps


# netlist conversion

def test_gate_netlist_read():
    module, ports, instances = current.parse_verilog(
        (CASES / "sequencer_current_gates.v").read_text())
    assert module == "tiny"
    assert ports == {"clk": "input", "d": "input", "q": "output"}
    assert instances[1] == ("sg13g2_dfrbpq_1", "q$_DFF_PP0_",
                            {"RESET_B": "net1", "D": "n[0]", "Q": "q", "CLK": "clk"})


def test_spef_capacitance_in_farad():
    caps = current.parse_spef((CASES / "sequencer_current_gates.spef").read_text())
    assert caps == pytest.approx({"n[0]": 1.2e-15, "net1": 0.3e-15, "clk": 2.1e-15,
                                  "d": 0.9e-15, "q": 1.5e-15})


def test_tiny_netlist_converts_to_known_lines():
    ports, instances, caps = tiny()
    assert current.convert(instances, LIBRARY, caps, ports) == [
        "X_1_ n_0_ d vddd 0 sg13g2_inv_1",
        "Xq__DFF_PP0_ q clk n_0_ net1 vddd 0 sg13g2_dfrbpq_1",
        "Xq__DFF_PP0__1 net1 vddd 0 sg13g2_tiehi",
        "C_clk clk 0 2.1e-15",
        "C_d d 0 9e-16",
        "C_n_0_ n_0_ 0 1.2e-15",
        "C_net1 net1 0 3e-16",
        "C_q q 0 1.5e-15",
    ]


def test_conversion_faults_fail():
    ports, instances, caps = tiny()
    with pytest.raises(current.ConversionError, match="n\\[0\\]"):
        current.convert(instances, LIBRARY, {k: v for k, v in caps.items() if k != "n[0]"}, ports)
    with pytest.raises(current.ConversionError, match="RESET_B"):
        dropped = [(cell, name, {p: n for p, n in pins.items() if p != "RESET_B"})
                   for cell, name, pins in instances]
        current.convert(dropped, LIBRARY, caps, ports)
    with pytest.raises(current.ConversionError, match="sg13g2_inv_1"):
        current.convert(instances, {k: v for k, v in LIBRARY.items() if k != "sg13g2_inv_1"},
                        caps, ports)
    with pytest.raises(current.ConversionError, match="QN"):
        current.convert([(instances[1][0], "extra", {**instances[1][2], "QN": "x"})],
                        LIBRARY, caps, ports)


def test_garbled_netlists_fail():
    text = (CASES / "sequencer_current_gates.v").read_text()
    with pytest.raises(current.ConversionError):
        current.parse_verilog(text.replace("endmodule", ""))
    with pytest.raises(current.ConversionError):
        current.parse_verilog(text.replace(".A(d));", ".A(d) junk);"))
    with pytest.raises(current.ConversionError):
        current.parse_verilog(text.replace(" wire net1;", " assign net1 = d;"))
    spef = (CASES / "sequencer_current_gates.spef").read_text()
    with pytest.raises(current.ConversionError):
        current.parse_spef(spef.replace("*C_UNIT 1 PF", ""))
    with pytest.raises(current.ConversionError):
        current.parse_spef(spef.replace("*D_NET *3 0.0021", "*D_NET *3 0.00x21"))


def test_sdc_loads():
    loads = current.port_loads((ROOT / "flow" / "constraint.sdc").read_text())
    assert loads["strobe"] == pytest.approx(5e-15)
    assert loads["ready"] == pytest.approx(20e-15)
    assert set(loads) == set(current.OUTPUTS)


# stimulus and averages

def test_windows_span_whole_periods():
    spans = current.windows()
    assert spans["powerdown"] == (14.0, 94.0)
    assert spans["rows"] == (3114.0, 3514.0)
    assert spans["wakeup"] == (current.PD_FALL, spans["rows"][0])
    for start, stop in spans.values():
        assert (stop - start) % current.PERIOD == 0
    assert current.stop_time() > spans["rows"][1]


def test_known_average_currents():
    # 80 ns, 3010 ns and 400 ns windows
    text = ("powerdown_charge = -4.0E-14\nwakeup_charge = -1.806e-10\n"
            "rows_charge = -3.2e-11\n")
    averages = current.parse_currents(text, current.windows())
    assert averages == pytest.approx({"powerdown": 0.5e-6, "wakeup": 60e-6, "rows": 80e-6})


def test_run_log_read():
    averages = current.parse_currents(RUN_LOG, current.windows())
    assert set(averages) == {"powerdown", "wakeup", "rows"}
    assert averages["rows"] > averages["powerdown"] > 0


@pytest.mark.parametrize("old, new", [
    ("rows_charge", "rows_q"),
    ("wakeup_charge = ", "wakeup_charge = x"),
    ("powerdown_charge = -", "powerdown_charge = "),
])
def test_missing_or_wrong_supply_measure_fails(old, new):
    assert old in RUN_LOG
    with pytest.raises(ValueError):
        current.parse_currents(RUN_LOG.replace(old, new), current.windows())


# phase check

def table(levels, step=1.0, stop=40.0):
    """A wrdata table in which every output holds the bits of levels[t] from time t on."""
    header = "time " + " ".join(f"v({port})" for port in current.OUTPUTS)
    rows, bits = [header], levels[0]
    for index in range(int(stop / step) + 1):
        time = index * step
        bits = levels.get(time, bits)
        rows.append(" ".join([f"{time * 1e-9:.8e}"] + [f"{1.2 * int(b):.6e}" for b in bits]))
    return "\n".join(rows) + "\n"


def test_samples_read_at_each_cycle():
    levels = {0.0: "0100110000", 20.0: "1100110000", 30.0: "1010110011"}
    samples = current.read_samples(table(levels), 0.6, range(3))
    assert samples == {0: "0100110000", 1: "1100110000", 2: "1010110011"}
    assert current.compare(samples, dict(samples)) == []
    wrong = {**samples, 2: "1010110001"}
    assert current.compare(samples, wrong) == [(2, "1010110011", "1010110001")]


def test_short_or_garbled_table_fails():
    text = table({0.0: "0100110000"})
    with pytest.raises(ValueError):
        current.read_samples(text, 0.6, range(5))
    with pytest.raises(ValueError):
        current.read_samples(text.replace("v(ready)", "v(other)"), 0.6, range(2))
    with pytest.raises(ValueError):
        current.read_samples(text.replace("1.200000e+00", "1.2.0e+00", 1), 0.6, range(2))


def test_rtl_reference_strobes_at_k9(tmp_path):
    samples = current.rtl_samples(tmp_path)
    strobe = current.OUTPUTS.index("strobe")
    first = current.first_row_cycle()
    strobed = [cycle for cycle, bits in samples.items() if bits[strobe] == "1"]
    assert strobed == [first + 9 + row * current.ROW_CYCLES for row in range(current.ROWS)]
