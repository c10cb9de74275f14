#!/usr/bin/env python3
"""VDDD current of the routed sequencer at transistor level, in power-down, wake-up and rows."""

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.crossings import git_state  # noqa: E402
from tools.record_rows import load_corners as limits_corners  # noqa: E402

RESULTS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "pophit_sequencer" / "base"
LIMITS = ROOT / "signoff" / "pophit.limits.toml"
SDC = ROOT / "flow" / "constraint.sdc"
RTL = ROOT / "rtl" / "sequencer.sv"
WORK = ROOT / "build" / "sequencer_current"
RECORD = ROOT / "records" / "sequencer_current.toml"
COMMAND = "make sequencer-current"

CORNERS = ("tt", "ff_hot")
DESIGN = "pophit_sequencer"
OUTPUTS = ("bias_en", "pre", "restore", "hold", "clamp", "az", "thr", "strobe", "hit", "ready")

# Stimulus, in ns
PERIOD = 10.0
FIRST_EDGE = 5.0
EDGE = 0.15
SOURCE_OHMS = 3000
POWERDOWN_CYCLES = 10
PD_FALL = FIRST_EDGE + POWERDOWN_CYCLES * PERIOD - 1.0
ROWS = 4
ROW_CYCLES = 10
WAKE_CYCLES = 300
# DEC for each row, set in the middle of the row and held over its strobe
ROW_DECISIONS = (1, 0, 1, 1)
DEC_OFFSET = 45.0
# Outputs are compared this long after each rising clock edge.
SAMPLE_DELAY = 8.0

NGSPICE_MINUTES = 60

STATES = ("powerdown", "wakeup", "rows")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


class ConversionError(Exception):
    pass


# Netlists

def verilog_name(text):
    """A Verilog identifier as the SPEF and the database spell it: escapes removed."""
    text = text.strip()
    return text[1:] if text.startswith("\\") else text


def parse_verilog(text):
    """(module name, {port: direction}, [(cell, instance, {pin: net or None})]) of a flat gate netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise ConversionError(f"expected one module, found {len(modules)}")
    name, _, body = modules[0]
    ports, instances = {}, []
    for statement in body.split(";"):
        words = statement.split()
        if not words:
            continue
        if words[0] in ("input", "output", "inout"):
            if len(words) != 2:
                raise ConversionError(f"unsupported declaration: {' '.join(words)}")
            ports[verilog_name(words[1])] = words[0]
        elif words[0] == "wire":
            continue
        elif words[0] == "assign":
            raise ConversionError(f"assign statements are not supported: {statement.strip()}")
        else:
            match = re.fullmatch(r"\s*(\w+)\s+(\\\S+\s|\w+)\s*\((.*)\)\s*", statement, re.S)
            if not match:
                raise ConversionError(f"cannot read statement: {statement.strip()[:80]}")
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", match.group(3)):
                if pin in pins:
                    raise ConversionError(f"pin {pin} twice on {match.group(2).strip()}")
                pins[pin] = verilog_name(net) if net.strip() else None
            if re.sub(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)|[\s,]", "", match.group(3)):
                raise ConversionError(f"unread connections on {match.group(2).strip()}")
            instances.append((match.group(1), verilog_name(match.group(2)), pins))
    if not instances:
        raise ConversionError("the netlist has no cells")
    return verilog_name(name), ports, instances


def subckt_pins(spice_text):
    """{subcircuit: [pins]} of a SPICE library, continuation lines joined."""
    pins = {}
    for line in re.sub(r"\n\+", " ", spice_text).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def parse_spef(text):
    """{net: total capacitance in farad} of a SPEF file."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    scales = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "F": 1.0}
    if not unit or unit.group(2).upper() not in scales:
        raise ConversionError("the SPEF has no capacitance unit")
    scale = float(unit.group(1)) * scales[unit.group(2).upper()]
    names = {}
    block = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*(?!\d)|\Z)", text, re.M | re.S)
    if block:
        for line in block.group(1).splitlines():
            words = line.split()
            if len(words) == 2:
                names[words[0]] = words[1]
    caps = {}
    for net, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        net = names.get(net, net).replace("\\", "")
        try:
            farad = float(value) * scale
        except ValueError:
            raise ConversionError(f"capacitance of {net} is not a number: {value!r}") from None
        if not math.isfinite(farad) or farad < 0:
            raise ConversionError(f"capacitance of {net} is {value}")
        caps[net] = farad
    if not caps:
        raise ConversionError("the SPEF holds no nets")
    return caps


def node(net):
    return "0" if net == "0" else re.sub(r"[^A-Za-z0-9_]", "_", net)


def convert(instances, library, caps, ports, supply="vddd"):
    """SPICE lines for the gate netlist: one subcircuit call per cell, VDD on supply and VSS
    on ground, and each net's routed capacitance to ground."""
    nodes, lines, pin_count, names = {}, [], {}, set()

    def spice_node(net):
        name = node(net)
        if nodes.setdefault(name, net) != net:
            raise ConversionError(f"nets {nodes[name]} and {net} map to one node {name}")
        return name

    for cell, instance, pins in instances:
        if cell not in library:
            raise ConversionError(f"no SPICE model for {cell}")
        extra = set(pins) - set(library[cell])
        if extra:
            raise ConversionError(f"{instance} has pins {sorted(extra)} that {cell} lacks")
        terminals = []
        for pin in library[cell]:
            if pin == "VDD":
                terminals.append(supply)
            elif pin == "VSS":
                terminals.append("0")
            elif pin not in pins:
                raise ConversionError(f"{instance} leaves {cell} pin {pin} out")
            elif pins[pin] is None:
                terminals.append(f"open_{node(instance)}_{pin}")
            else:
                terminals.append(spice_node(pins[pin]))
                pin_count[pins[pin]] = pin_count.get(pins[pin], 0) + 1
        if node(instance) in names:
            raise ConversionError(f"two instances map to X{node(instance)}")
        names.add(node(instance))
        lines.append(f"X{node(instance)} {' '.join(terminals)} {cell}")

    for net in sorted(pin_count):
        if net not in caps:
            if pin_count[net] + (net in ports) > 1:
                raise ConversionError(f"no routed capacitance for net {net}")
            continue
        if caps[net] > 0:
            lines.append(f"C_{spice_node(net)} {spice_node(net)} 0 {caps[net]:.6g}")
    for port in ports:
        if port not in pin_count:
            raise ConversionError(f"port {port} reaches no cell")
    return lines


def port_loads(sdc_text):
    """{port: load in farad} from the SDC's set_load lines (pF)."""
    loads = {}
    for value, names in re.findall(
            r"^\s*set_load\s+(\S+)\s+\[get_ports\s+(\{[^}]*\}|\S+)\]", sdc_text, re.M):
        for port in names.strip("{}").split():
            loads[port] = float(value) * 1e-12
    return loads


# Stimulus

def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def first_row_cycle():
    """Clock cycle whose edge starts the first row. PD falls just before edge
    POWERDOWN_CYCLES, the second synchroniser stage raises bias_en on the next
    edge, and the row starts WAKE_CYCLES after that."""
    return POWERDOWN_CYCLES + 1 + WAKE_CYCLES


def dec_events():
    """(time in ns, level) of DEC, one change per row where the decision changes."""
    events, level = [], 0
    for row, decision in enumerate(ROW_DECISIONS):
        if decision != level:
            events.append((edge_time(first_row_cycle() + row * ROW_CYCLES) + DEC_OFFSET, decision))
            level = decision
    return events


def windows():
    """Averaging windows in ns: power-down from the second edge, wake-up from PD's fall to
    the first row, and the rows themselves. Each spans whole clock periods."""
    row_start = edge_time(first_row_cycle()) - 1.0
    return {"powerdown": (edge_time(1) - 1.0, edge_time(POWERDOWN_CYCLES - 1) - 1.0),
            "wakeup": (PD_FALL, row_start),
            "rows": (row_start, row_start + ROWS * ROW_CYCLES * PERIOD)}


def sample_cycles():
    return range(first_row_cycle() + ROWS * ROW_CYCLES)


def stop_time():
    return edge_time(sample_cycles()[-1]) + PERIOD


def pwl(points, high):
    """A PWL source text from (time ns, level 0 or 1) steps with EDGE transitions, starting at
    the first level."""
    parts = [f"0 {points[0][1] * high}"]
    level = points[0][1]
    for time, new in points[1:]:
        parts.append(f"{time}n {level * high} {time + EDGE}n {new * high}")
        level = new
    return "pwl(" + " ".join(parts) + ")"


# Default tolerances. Over the first 150 ns at tt, reltol=1e-4 moved the
# power-down charge by 4% and the wake-up charge by under 0.1%.
DECK = """\
PopHit sequencer: VDDD current of the routed gate netlist at {corner}
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}
.include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp {temp}

V_vddd vddd 0 {vddd}

* VDDD charge, integrated by the simulator itself. An average of the saved
* current misses the narrow switching spikes wherever the time step is long.
F_charge 0 charge V_vddd 1
C_charge charge 0 1n
.ic v(charge)=0

* CLK, PD and DEC through a source resistance with 150 ps edges
V_clk clk_src 0 pulse(0 {vddd} {first_edge}n {edge}n {edge}n {high}n {period}n)
V_pd pd_src 0 {pd}
V_dec dec_src 0 {dec}
R_clk clk_src {clk} {ohms}
R_pd pd_src {pd_node} {ohms}
R_dec dec_src {dec_node} {ohms}

* Output loads as the SDC sets them
{loads}

* Routed sequencer, with each net's extracted capacitance
{netlist}

.control
set num_threads=1
save v(charge) {saved}
tran {step}n {stop}n
{measures}
linearize {saved}
set wr_singlescale
set wr_vecnames
wrdata outputs.txt {saved}
.endc
.end
"""


def charge_measures(spans):
    """Control lines that print the charge in coulomb drawn in each window (negative)."""
    lines = []
    for state, (start, stop) in spans.items():
        lines += [f"meas tran {state}_start find v(charge) at={start}n",
                  f"meas tran {state}_stop find v(charge) at={stop}n",
                  f"let {state}_q = ({state}_stop - {state}_start) * 1e-9",
                  f'echo "{state}_charge = $&{state}_q"']
    return "\n".join(lines)


def deck(corner, settings, kit, netlist_lines, loads, ports):
    vddd = settings["vddd"]
    windows_ns = windows()
    load_lines = [f"C_load_{port} {node(port)} 0 {loads[port]:.6g}" for port in OUTPUTS]
    missing = [port for port in ("clk", "pd", "dec", *OUTPUTS) if port not in ports]
    if missing:
        raise ConversionError(f"the netlist lacks ports {missing}")
    return DECK.format(
        corner=corner, kit=kit, process=settings["process"], temp=settings["temp"], vddd=vddd,
        first_edge=FIRST_EDGE, edge=EDGE, high=PERIOD / 2 - EDGE, period=PERIOD,
        pd=pwl([(0, 1), (PD_FALL, 0)], vddd), dec=pwl([(0, 0), *dec_events()], vddd),
        clk=node("clk"), pd_node=node("pd"), dec_node=node("dec"), ohms=SOURCE_OHMS,
        loads="\n".join(load_lines), netlist="\n".join(netlist_lines),
        saved=" ".join(f"v({node(port)})" for port in OUTPUTS),
        step=1, stop=stop_time(), measures=charge_measures(windows_ns))


# Results

def parse_currents(text, spans):
    """Average VDDD current in ampere of each state, from the charge that ngspice integrated
    over the state's window (spans in ns)."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1).endswith("_charge") and match.group(1)[:-7] in STATES:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            found[match.group(1)] = match.group(2)
    currents = {}
    for state in STATES:
        name = f"{state}_charge"
        if name not in found:
            raise ValueError(f"{name} missing from the simulation output")
        try:
            charge = float(found[name])
        except ValueError:
            raise ValueError(f"{name} is not a number: {found[name]!r}") from None
        # The supply source's current is negative while it delivers power.
        if not math.isfinite(charge) or charge >= 0:
            raise ValueError(f"{name} = {found[name]} is not a charge drawn from VDDD")
        start, stop = spans[state]
        if stop <= start:
            raise ValueError(f"the {state} window is empty")
        currents[state] = -charge / ((stop - start) * 1e-9)
    return currents


def read_samples(text, threshold, cycles):
    """{cycle: bit string of OUTPUTS} from ngspice's linearized wrdata table, read at each
    cycle's sample time."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError("empty output table")
    header, rows = lines[0], lines[1:]
    columns = {name.lower(): index for index, name in enumerate(header)}
    wanted = [columns.get(f"v({node(port)})") for port in OUTPUTS]
    if None in wanted or not rows:
        raise ValueError("the output table lacks a saved output")
    try:
        table = [[float(word) for word in row] for row in rows]
    except ValueError:
        raise ValueError("the output table holds a non-number") from None
    times = [row[0] * 1e9 for row in table]
    step = times[1] - times[0]
    samples = {}
    for cycle in cycles:
        time = edge_time(cycle) + SAMPLE_DELAY
        index = round(time / step)
        if index >= len(table) or abs(times[index] - time) > step / 10:
            raise ValueError(f"no output sample at {time} ns")
        samples[cycle] = "".join("1" if table[index][column] > threshold else "0"
                                 for column in wanted)
    return samples


def compare(gates, rtl):
    """Cycles where the transistor run and the RTL differ, with both bit strings."""
    if set(gates) != set(rtl):
        raise ValueError("the two runs sampled different cycles")
    return [(cycle, gates[cycle], rtl[cycle]) for cycle in sorted(gates) if gates[cycle] != rtl[cycle]]


# RTL reference

TESTBENCH = """\
`timescale 1ns / 1ps
module current_reference;
    logic clk = 1'b0, pd, dec = 1'b0;
    logic bias_en, pre, restore, hold, clamp, az, thr, strobe, hit, ready;
    pophit_sequencer dut (.*);
    // PD's step from unknown to 1 at time zero is the reset edge.
    initial pd = 1'b1;
    initial begin
        #{first_edge};
        forever begin
            clk = 1'b1;
            #{half};
            clk = 1'b0;
            #{half};
        end
    end
    initial #{pd_fall} pd = 1'b0;
{dec}
    initial begin
        #{first_sample};
        for (int cycle = 0; cycle < {cycles}; cycle++) begin
            $display("cycle %0d %b", cycle, {{{outputs}}});
            #{period};
        end
        $finish;
    end
endmodule
"""


def rtl_samples(folder):
    """{cycle: bit string} of the RTL under the same stimulus, from Icarus."""
    bench = folder / "current_reference.sv"
    bench.write_text(TESTBENCH.format(
        first_edge=FIRST_EDGE, half=PERIOD / 2, pd_fall=PD_FALL,
        dec="\n".join(f"    initial #{time} dec = 1'b{level};" for time, level in dec_events()),
        first_sample=FIRST_EDGE + SAMPLE_DELAY, cycles=len(sample_cycles()), period=PERIOD,
        outputs=", ".join(OUTPUTS)))
    binary = folder / "current_reference.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RTL), str(bench)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    samples = dict((int(cycle), bits) for cycle, bits
                   in re.findall(r"^cycle (\d+) ([01]{%d})$" % len(OUTPUTS), result.stdout, re.M))
    if len(samples) != len(sample_cycles()):
        raise ValueError(f"the RTL run gave {len(samples)} of {len(sample_cycles())} samples")
    # PRE falls on the edge that starts the first row. Restore is no mark of it,
    # since it rises at the falling edge before that row, ahead of the samples.
    pre = OUTPUTS.index("pre")
    first = min((cycle for cycle, bits in samples.items() if bits[pre] == "0"), default=None)
    if first != first_row_cycle():
        raise ValueError(f"the RTL starts its first row at cycle {first}, "
                         f"not {first_row_cycle()} as the stimulus assumes")
    return samples


# Runs

def kit_path():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def load_corners(names):
    corners = limits_corners(LIMITS)
    settings = {}
    for name in names:
        if name not in corners:
            raise ValueError(f"corner {name} is not in {LIMITS.relative_to(ROOT)}")
        corner = corners[name]
        settings[name] = {"process": corner["process"], "temp": corner["temp"],
                          "vddd": corner.get("params", {}).get("vddd", corner["vdd"])}
    return settings


def simulate(corner, settings, netlist_lines, loads, ports, rtl):
    folder = WORK / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    kit = kit_path()
    (folder / "current.sp").write_text(deck(corner, settings, kit, netlist_lines, loads, ports))
    (folder / ".spiceinit").write_text((kit / "libs.tech/ngspice/.spiceinit").read_text())
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    command = ["/usr/bin/time", "-f", "cpu_seconds %U %S", "ngspice", "-b", "current.sp"]
    result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True,
                            timeout=NGSPICE_MINUTES * 60)
    (folder / "current.log").write_text(re.sub(r"Reference value :\s*\S+\s*", "",
                                               result.stdout + result.stderr))
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner} (exit {result.returncode}); "
                           f"see {(folder / 'current.log').relative_to(ROOT)}")
    cpu = re.search(r"^cpu_seconds (\S+) (\S+)$", result.stderr, re.M)
    if not cpu:
        raise RuntimeError(f"no CPU time for the run at {corner}")
    currents = parse_currents(result.stdout, windows())
    table = folder / "outputs.txt"
    if not table.is_file():
        raise RuntimeError(f"ngspice wrote no output table at {corner}")
    gates = read_samples(table.read_text(), settings["vddd"] / 2, sample_cycles())
    return {"currents": currents, "mismatches": compare(gates, rtl),
            "cpu_s": float(cpu.group(1)) + float(cpu.group(2))}


def record_text(runs, settings, day, source, netlist, spef):
    lines = [f"# Generated by `{COMMAND}` (python3 tools/sequencer_current.py) on {day},",
             f"# from {source}. Do not edit.",
             f'netlist = "{netlist}"',
             f'parasitics = "{spef}, total capacitance of each net to ground"',
             f'stimulus = "CLK at {1e3 / PERIOD:g} MHz, PD, DEC through {SOURCE_OHMS / 1e3:g} kohm '
             f'with {EDGE * 1e3:g} ps edges"',
             f'states = "powerdown: PD high with CLK running; wakeup: from PD falling to the first '
             f'row; rows: {ROWS} rows of {ROW_CYCLES} cycles"',
             "windows_ns = {" + ", ".join(f"{state} = [{start:g}, {stop:g}]"
                                        for state, (start, stop) in windows().items()) + "}",
             ""]
    for corner, run in runs.items():
        lines += ["[[run]]",
                  f'corner = "{corner}"',
                  f'process = "{settings[corner]["process"]}"',
                  f"vddd = {settings[corner]['vddd']}",
                  f"temp = {settings[corner]['temp']}",
                  f"powerdown_ua = {run['currents']['powerdown'] * 1e6:.4g}",
                  f"wakeup_ua = {run['currents']['wakeup'] * 1e6:.4g}",
                  f"rows_ua = {run['currents']['rows'] * 1e6:.4g}",
                  f"phase_mismatches = {len(run['mismatches'])}",
                  f"cpu_s = {run['cpu_s']:.0f}",
                  ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=RESULTS / "6_final.v")
    parser.add_argument("--spef", type=Path, default=RESULTS / "6_final.spef")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--no-record", action="store_true", help="print only")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    source = git_state()

    try:
        module, ports, instances = parse_verilog(args.netlist.read_text())
        if module != DESIGN:
            raise ConversionError(f"the netlist's module is {module}, not {DESIGN}")
        library = subckt_pins((kit_path() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
                              .read_text())
        netlist_lines = convert(instances, library, parse_spef(args.spef.read_text()), ports)
        loads = port_loads(SDC.read_text())
        if set(OUTPUTS) - set(loads):
            raise ConversionError(f"the SDC sets no load on {sorted(set(OUTPUTS) - set(loads))}")
        settings = load_corners(corners)
        WORK.mkdir(parents=True, exist_ok=True)
        rtl = rtl_samples(WORK)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            futures = {corner: pool.submit(simulate, corner, settings[corner], netlist_lines,
                                           loads, ports, rtl) for corner in corners}
            runs = {corner: future.result() for corner, future in futures.items()}
    except (ConversionError, ValueError, RuntimeError, OSError, subprocess.SubprocessError) as error:
        print(f"sequencer_current: {error}", file=sys.stderr)
        return 1

    failed = False
    for corner, run in runs.items():
        for name, value in run["currents"].items():
            print(f"{name}_ua_{corner} = {value * 1e6:.4g}")
        print(f"phase_mismatches_{corner} = {len(run['mismatches'])}")
        print(f"cpu_s_{corner} = {run['cpu_s']:.0f}")
        for cycle, gates, rtl_bits in run["mismatches"][:10]:
            print(f"mismatch at {corner}, cycle {cycle}: gates {gates}, RTL {rtl_bits} "
                  f"({' '.join(OUTPUTS)})")
        failed |= bool(run["mismatches"])
    if failed:
        print("sequencer_current: the gate netlist does not follow the RTL", file=sys.stderr)
        return 1

    if not args.no_record:
        RECORD.write_text(record_text(runs, settings, datetime.date.today().isoformat(),
                                      source, args.netlist.relative_to(ROOT)
                                      if args.netlist.is_relative_to(ROOT) else args.netlist,
                                      args.spef.relative_to(ROOT)
                                      if args.spef.is_relative_to(ROOT) else args.spef))
        print(f"wrote {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
