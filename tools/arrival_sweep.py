#!/usr/bin/env python3
"""Sweep the arrival time of a 360 e- hit across one row of the channel and record the live window."""

import argparse
import concurrent.futures
import datetime
import json
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.crossings import git_state, source_fields, toml_value  # noqa: E402
from tools.record_rows import load_corners as limits_corners, netlist_text, rows_bench  # noqa: E402

# .meas reading and DEC's levels, as the row bench has them
ROWS = rows_bench()

LIMITS = "signoff/pophit.limits.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = "build/arrival"
RECORD = "records/arrival_sweep.toml"
PARALLEL_RUNS = 2
TIMEOUT_S = 600

CHARGE_E = 360
PULSE_PS = 5_000
ARRIVALS_PS = tuple(range(0, 95_001, 2_500))
SIGNAL_SHARE = 0.9

CELLS = ["pophit_bias", "pophit_preamp", "pophit_clamp", "pophit_disc_core", "pophit_latch",
         "pophit_drivers"]

# The sweep is a command bench of its own configuration, written beside its runs, so that it
# gets the sign-off corners, cells and extracted core without joining a configuration that CI
# or another record runs.
CONFIG = """\
# Written by tools/arrival_sweep.py for make arrival-sweep
include = "signoff/pophit.toml"

[[bench]]
name = "arrival"
command = "python3 tools/arrival_sweep.py --bench"
cell = {cells}
minutes = 30
"""

DECK = """\
PopHit channel: one row with {electrons} e- arriving at {arrival_ps} ps
.include {header}
.include {netlist}
.include {root}/spice/channel.sp

.options reltol=1e-4 method=gear

.param vth_v = 0.17
.param q_e = 1.602e-19
.param t_edge = 150p
.param i_charge = {{{electrons} * q_e / {pulse_ps}p}}

* Supplies
V_vdd vdd 0 {{vdd}}
V_vddd vddd 0 {{vddd}}

* One row from the restore, phases at the sequencer's levels through a cell's output resistance
V_en en_src 0 {{vddd}}
V_pre pre_src 0 0
V_restore restore_src 0 pwl(0 {{vddd}} 10n {{vddd}} {{10n + t_edge}} 0)
V_hold hold_src 0 pwl(0 0 20n 0 {{20n + t_edge}} {{vddd}})
V_clamp clamp_src 0 pwl(0 {{vddd}} 20n {{vddd}} {{20n + t_edge}} 0)
V_az az_src 0 pwl(0 {{vddd}} 40n {{vddd}} {{40n + t_edge}} 0)
V_thr thr_src 0 pwl(0 0 50n 0 {{50n + t_edge}} {{vddd}})
V_strobe strobe_src 0 pwl(0 0 90n 0 {{90n + t_edge}} {{vddd}})
R_en en_src en_d 3k
R_pre pre_src pre_d 3k
R_restore restore_src restore_d 3k
R_hold hold_src hold_d 3k
R_clamp clamp_src clamp_d 3k
R_az az_src az_d 3k
R_thr thr_src thr_d 3k
R_strobe strobe_src strobe_d 3k

* Bias current and threshold
I_bias vdd ibias 1u
V_vth vth_src 0 {{vth_v}}
R_vth vth_src vth 10k

* Sensor
C_diode in 0 4f
I_leak in 0 {{ileak}}
I_charge in 0 pwl(0 0 {charge_points})

xdut vdd 0 in ibias vth en_d pre_d restore_d hold_d clamp_d az_d thr_d strobe_d dec pophit_channel
C_dec dec 0 2f

.control
set num_threads=1
save v(dec) v(vddd) v(xdut.nc) v(xdut.nr) v(xdut.o2p) v(xdut.o2n)
tran 0.2n 98n
let input_diff = v(xdut.nc) - v(xdut.nr)
let latch_diff = v(xdut.o2p) - v(xdut.o2n)
meas tran released find input_diff at=40.5n
meas tran before_strobe find input_diff at=89.5n
meas tran latch_input find latch_diff at=89.5n
meas tran decided find v(dec) at=98n
meas tran supply find v(vddd) at=98n
.endc

.end
"""

MEASURES = ("released", "before_strobe", "latch_input", "decided", "supply")


# Decks

def run_name(arrival_ps):
    return "quiet" if arrival_ps is None else f"arrival_{arrival_ps}ps"


def charge_points(arrival_ps, electrons):
    """PWL points after the origin of a 5 ns pulse with 100 ps edges, or a flat line for no
    charge."""
    if electrons == 0 or arrival_ps is None:
        return "1n 0"
    edge = 100
    end = arrival_ps + PULSE_PS
    points = [] if arrival_ps == 0 else [f"{arrival_ps}p 0"]
    points += [f"{arrival_ps + edge}p {{i_charge}}", f"{end - edge}p {{i_charge}}", f"{end}p 0"]
    return " ".join(points)


def deck_text(arrival_ps, electrons, header, netlist, root=ROOT):
    return DECK.format(electrons=electrons, arrival_ps="no charge" if arrival_ps is None
                       else arrival_ps, header=header, netlist=netlist, root=root,
                       pulse_ps=PULSE_PS, charge_points=charge_points(arrival_ps, electrons))


# One run

def run_result(arrival_ps, text):
    """Margin in mV and decision of one run from its ngspice output."""
    values = ROWS.read_measures(text, list(MEASURES))
    hit = ROWS.decision(values["decided"], values["supply"])
    if hit is None:
        raise ValueError(f"DEC at {values['decided']:.3g} V is neither level")
    return {"arrival_ps": arrival_ps, "status": "ok",
            "margin_mv": 1e3 * (values["before_strobe"] - values["released"]),
            "latch_input_mv": 1e3 * values["latch_input"], "hit": hit}


def simulate(folder, arrival_ps, header, netlist):
    electrons = 0 if arrival_ps is None else CHARGE_E
    name = run_name(arrival_ps)
    (folder / f"{name}.sp").write_text(deck_text(arrival_ps, electrons, header, netlist))
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return {"arrival_ps": arrival_ps, "status": "failed",
                "reason": f"ngspice ran past {TIMEOUT_S} s"}
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return {"arrival_ps": arrival_ps, "status": "failed",
                "reason": f"ngspice exited with {result.returncode}"}
    try:
        return run_result(arrival_ps, result.stdout)
    except ValueError as error:
        return {"arrival_ps": arrival_ps, "status": "failed", "reason": str(error)}


def bench_main():
    """One corner's runs under signoff, saved to arrival.json in the run folder."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"arrival: environment incomplete: {error}", file=sys.stderr)
        return 2

    arrivals = (None,) + ARRIVALS_PS
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        runs = list(pool.map(lambda arrival: simulate(folder, arrival, header, netlist),
                             arrivals))
    (folder / "arrival.json").write_text(json.dumps(runs, indent=1))

    failed = [run for run in runs if run["status"] != "ok"]
    for run in failed:
        print(f"arrival: {run_name(run['arrival_ps'])} failed: {run['reason']}", file=sys.stderr)
    print(f"runs = {len(runs)}")
    print(f"runs_failed = {len(failed)}")
    print(f"hits = {sum(1 for run in runs if run.get('hit'))}")
    return 1 if failed else 0


# Window

def live_window(arrivals_ns, hits):
    """(first, last) arrival time that decides a hit, and the arrival times between them that
    decide none. None when no arrival time decides a hit."""
    pairs = sorted(zip(arrivals_ns, hits))
    hit_times = [arrival for arrival, hit in pairs if hit]
    if not hit_times:
        return None, []
    first, last = hit_times[0], hit_times[-1]
    gaps = [arrival for arrival, hit in pairs if first < arrival < last and not hit]
    return (first, last), gaps


def signal_span(arrivals_ns, signals_mv, share=SIGNAL_SHARE):
    """Arrival times, interpolated between sweep points, between which the signal is at least
    the given share of the largest one, around the largest one."""
    pairs = sorted(zip(arrivals_ns, signals_mv))
    if len(pairs) < 3:
        raise ValueError("too few sweep points for a span")
    times = [time for time, _ in pairs]
    values = [value for _, value in pairs]
    if any(not math.isfinite(value) for value in values):
        raise ValueError("a sweep point has no signal")
    peak = max(range(len(values)), key=lambda index: values[index])
    full = values[peak]
    if full <= 0:
        raise ValueError(f"the largest signal is {full:.3g} mV, not positive")
    level = share * full

    left = peak
    while left > 0 and values[left - 1] >= level:
        left -= 1
    right = peak
    while right < len(values) - 1 and values[right + 1] >= level:
        right += 1
    if left == 0 or right == len(values) - 1:
        raise ValueError("the signal stays above its share at an end of the sweep")

    def crossing(outside, inside):
        fraction = (level - values[outside]) / (values[inside] - values[outside])
        return times[outside] + fraction * (times[inside] - times[outside])

    return crossing(left - 1, left), crossing(right + 1, right), full


def corner_summary(runs):
    """Window figures and failures of one corner's runs (the quiet run has no arrival time)."""
    failures = []
    for run in runs:
        if run["status"] != "ok":
            failures.append(f"{run_name(run['arrival_ps'])}: {run.get('reason', 'failed')}")
    quiet = [run for run in runs if run["arrival_ps"] is None]
    swept = sorted((run for run in runs if run["arrival_ps"] is not None),
                   key=lambda run: run["arrival_ps"])
    if [run["arrival_ps"] for run in swept] != list(ARRIVALS_PS):
        failures.append("the runs do not cover the sweep's arrival times")
    def values(key, missing):
        return [run[key] if run["status"] == "ok" else missing for run in swept]

    summary = {"arrival_ns": [run["arrival_ps"] / 1000 for run in swept],
               "margin_mv": values("margin_mv", math.nan),
               "latch_input_mv": values("latch_input_mv", math.nan),
               "hit": values("hit", None)}
    if len(quiet) != 1 or quiet[0]["status"] != "ok":
        failures.append("no quiet run to refer the signal to")
        return summary, failures
    summary["quiet_margin_mv"] = quiet[0]["margin_mv"]
    if quiet[0]["hit"]:
        failures.append("the quiet row decided a hit")
    if any(run["status"] != "ok" for run in swept):
        return summary, failures

    window, gaps = live_window(summary["arrival_ns"], summary["hit"])
    if window is None:
        failures.append(f"no arrival time decided a hit with {CHARGE_E} e-")
    else:
        summary["first_hit_ns"], summary["last_hit_ns"] = window
        summary["live_window_ns"] = window[1] - window[0]
        failures += [f"arrival at {gap:g} ns decided none inside the live window" for gap in gaps]

    signals = [margin - summary["quiet_margin_mv"] for margin in summary["margin_mv"]]
    try:
        start, end, full = signal_span(summary["arrival_ns"], signals)
    except ValueError as error:
        failures.append(str(error))
    else:
        summary.update(full_signal_mv=full, signal_start_ns=start, signal_end_ns=end,
                       signal_span_ns=end - start)
    return summary, failures


# Record

SUMMARY_KEYS = ("quiet_margin_mv", "full_signal_mv", "first_hit_ns", "last_hit_ns",
                "live_window_ns", "signal_start_ns", "signal_end_ns", "signal_span_ns")


def record_text(corners, results, stamp, source, clean, out=OUT):
    lines = [
        f"# Generated by `python3 tools/arrival_sweep.py`, the recipe of make arrival-sweep, on {stamp},",
        f"# from {source}{'' if clean else ', not a clean tree'}.",
        "# Run the target again rather than editing this file.",
        "",
        f"source = {toml_value(source)}",
        f"clean_tree = {toml_value(clean)}",
        f"command = {toml_value(' '.join(command(f'{out}/arrival.toml', 'CORNER', out)))}",
        f"charge_e = {CHARGE_E}",
        f"pulse_ns = {PULSE_PS / 1000:g}",
        f"arrival_step_ns = {(ARRIVALS_PS[1] - ARRIVALS_PS[0]) / 1000:g}",
        "arrival = \"start of the charge pulse, from the start of the row (restore at 0 ns, "
        "az release at 40 ns, strobe at 90 ns)\"",
        "margin = \"change of NC - NR from 40.5 ns to 89.5 ns, threshold included\"",
        "latch_input = \"O2+ - O2- at 89.5 ns, the StrongARM's input just before the strobe\"",
        "signal = \"margin less the quiet row's margin\"",
        f"signal_share = {SIGNAL_SHARE}",
        f"failures = {toml_value([f'{name}: {text}' for name in results for text in results[name][1]])}",
    ]
    for name, (summary, failures, status) in results.items():
        lines += ["", "[[corner]]", f"name = {toml_value(name)}",
                  f"conditions = {toml_value(corners.get(name, ''))}",
                  f"netlists = {toml_value(status.get('netlists', ''))}",
                  f"status = {toml_value('ok' if not failures else 'failed')}"]
        for key in SUMMARY_KEYS:
            if key in summary:
                lines.append(f"{key} = {toml_value(float(summary[key]))}")
        for key in ("arrival_ns", "margin_mv", "latch_input_mv", "hit"):
            if key in summary:
                lines.append(f"{key} = {toml_value(summary[key])}")
    return "\n".join(lines) + "\n"


def corner_text(corner):
    params = corner.get("params", {})
    return (f"{corner['process']}, {corner['vdd']:g} V, VDDD {params.get('vddd', corner['vdd']):g} V,"
            f" {corner['temp']:g} C, sensor leakage {params.get('ileak', 0):g} A")


def load_corners(root=ROOT):
    return {name: corner_text(corner) for name, corner in limits_corners(LIMITS, root).items()}


# Runs of the whole sweep

def command(config, corner, out):
    return ["signoff", "sim", config, "arrival", "--corner", corner, "--samples", "0", "-j", "1",
            "--out", f"{out}/{corner}"]


def run_corner(config, corner, out):
    started = datetime.datetime.now()
    result = subprocess.run(command(config, corner, out), cwd=ROOT, capture_output=True,
                            text=True)
    saved = {"returncode": result.returncode, "stdout": result.stdout, "stderr": result.stderr,
             "started": started.isoformat(),
             "minutes": (datetime.datetime.now() - started).total_seconds() / 60}
    (ROOT / out / f"{corner}.json").write_text(json.dumps(saved, indent=1))
    return saved


def run_days(corners, out):
    days = set()
    for corner in corners:
        saved = ROOT / out / f"{corner}.json"
        if saved.is_file():
            days.add(json.loads(saved.read_text())["started"][:10])
    return ", ".join(sorted(days)) or "no day (nothing was run)"


def collect(corner, out):
    """Summary, failures and run details of one corner from its run folder."""
    folder = ROOT / out / corner / "spec" / "arrival" / corner
    status = {}
    if (folder / "cells.spice").is_file():
        status["netlists"] = netlist_text((folder / "cells.spice").read_text())
    saved = ROOT / out / f"{corner}.json"
    if not saved.is_file():
        return {}, ["not run"], status
    runs_file = folder / "arrival.json"
    if not runs_file.is_file():
        record = json.loads(saved.read_text())
        said = (record["stdout"] + record["stderr"]).strip().splitlines()
        return {}, [f"signoff sim exited with {record['returncode']} and left no runs"
                    + (f" ({said[0]})" if said else "")], status
    try:
        runs = json.loads(runs_file.read_text())
    except json.JSONDecodeError as error:
        return {}, [f"{runs_file.name} is not readable: {error}"], status
    summary, failures = corner_summary(runs)
    return summary, failures, status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="store_true",
                        help="run one corner's sweep under signoff, in $SIGNOFF_DIR")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--tabulate", action="store_true", help="record the last runs again")
    args = parser.parse_args(argv)
    if args.bench:
        return bench_main()
    chosen = args.corner or list(CORNERS)

    config = f"{args.out}/arrival.toml"
    source_file = ROOT / args.out / "source.txt"
    if not args.tabulate:
        (ROOT / args.out).mkdir(parents=True, exist_ok=True)
        (ROOT / config).write_text(CONFIG.format(cells=json.dumps(CELLS)))
        source_file.write_text(git_state())
        for corner in chosen:
            saved = run_corner(config, corner, args.out)
            print(f"arrival {corner}: exit {saved['returncode']}, "
                  f"{saved['minutes']:.1f} min", flush=True)
    source = source_file.read_text() if source_file.is_file() else "an unrecorded source"

    results = {corner: collect(corner, args.out) for corner in chosen}
    stamp = run_days(chosen, args.out)
    clean = source_fields(source)[1]
    text = record_text(load_corners(), results, stamp, source, clean, args.out)
    (ROOT / args.record).write_text(text)

    print(f"written to {args.record}")
    for corner, (summary, failures, _) in results.items():
        if "live_window_ns" in summary:
            print(f"{corner}: hits from {summary['first_hit_ns']:g} to {summary['last_hit_ns']:g} ns,"
                  f" live window {summary['live_window_ns']:g} ns")
        if "signal_span_ns" in summary:
            print(f"{corner}: {SIGNAL_SHARE:.0%} of the signal from "
                  f"{summary['signal_start_ns']:.1f} to {summary['signal_end_ns']:.1f} ns, "
                  f"span {summary['signal_span_ns']:.1f} ns")
        for failure in failures:
            print(f"{corner}: failure: {failure}")
    return 1 if any(failures for _, failures, _ in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
