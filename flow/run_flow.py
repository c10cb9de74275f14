#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow, timed at slow and fast and checked with the kit's DRC deck."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "pophit_sequencer"
PLATFORM = "ihp-sg13g2"
THREADS = 2

LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# The flow's extraction rules are nominal, so each corner scales the wires by
# 11%, up at slow and down at fast, as sign-off's maximum and minimum RC do.
RC_SCALE = {"slow": 1.11, "fast": 0.89}

FLOW_MINUTES = 20
STA_MINUTES = 5
DRC_MINUTES = 15

STA_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
adjust_rc -res_factor {scale} -cc_factor {scale} -gndc_factor {scale}
write_spef {spef}
read_spef {spef}
report_parasitic_annotation

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "sta finished"
"""

# The kit's DRC runner says this for each deck that reached its end.
DRC_FINISHED = (r"KLayout DRC run for tables 'main' completed",
                r"KLayout DRC run for maximum ruleSet completed")


class FlowError(Exception):
    pass


# Report parsing

def parse_slacks(text):
    """Worst setup and hold slack in ns from one corner's OpenSTA log."""
    if not re.search(r"^sta finished$", text, re.M):
        raise FlowError("the timing session did not reach its end")
    unannotated = re.findall(r"^Found (\d+) (?:partially )?unannotated drivers\.$", text, re.M)
    if len(unannotated) != 2:
        raise FlowError("no parasitic annotation report")
    if any(int(count) for count in unannotated):
        raise FlowError("some nets have no parasitics")

    setup_check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not setup_check:
        raise FlowError("no check_setup report")
    if setup_check.group(1).strip():
        raise FlowError(f"check_setup: {setup_check.group(1).strip().splitlines()[0]}")

    slacks = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{len(found)} worst {name} slack lines")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {name} slack is not a number: {found[0]!r}") from None
        # OpenSTA gives a huge slack when no path is constrained at all.
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"worst {name} slack {found[0]} means no path was timed")
        slacks[name] = value
    return slacks


def worst_corner(slacks, name):
    """Smallest slack of one kind over the corners, and the corner that gives it."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=lambda corner: slacks[corner][name])
    return slacks[corner][name], corner


def read_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def metric(metrics, key, kind=float):
    if key not in metrics:
        raise FlowError(f"{key} missing from the flow's metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} is not a number: {value!r}")
    if kind is int and value != int(value):
        raise FlowError(f"{key} is not a count: {value!r}")
    return kind(value)


def route_violations(metrics):
    """Detailed router's remaining violations and antenna-violating nets."""
    return (metric(metrics, "detailedroute__route__drc_errors", int),
            metric(metrics, "detailedroute__antenna__violating__nets", int))


def design_size(metrics):
    """Standard cells (fill excluded) and core area in um2 of the finished block."""
    return (metric(metrics, "finish__design__instance__count__stdcell", int),
            metric(metrics, "finish__design__core__area"))


def drc_markers(report):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"cannot read {report}: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None:
        raise FlowError(f"{report} is not a KLayout report database")
    items = root.find("items")
    return 0 if items is None else len(items.findall("item"))


def check_drc_log(text):
    missing = [deck for deck in DRC_FINISHED if not re.search(deck, text)]
    if missing:
        raise FlowError(f"the kit's DRC did not finish: no '{missing[0]}'")


# Runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, log, minutes, cwd=WORK, env=None):
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=env,
                                    timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{Path(command[0]).name} ran past {minutes} minutes; see {log}") from None
    return result.returncode, log.read_text(errors="replace")


def run_flow(flow_home):
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / part / PLATFORM / DESIGN, ignore_errors=True)

    # A parent make's jobserver must not reach the flow's own make.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "-f", f"{flow_home}/Makefile", f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", "finish"]
    code, text = run(command, WORK / "flow.log", FLOW_MINUTES, env=env)
    if code:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"the flow stopped (make exit {code}); see {WORK / 'flow.log'}\n{tail}")


def time_corner(flow_home, corner, results):
    folder = WORK / "sta"
    folder.mkdir(parents=True, exist_ok=True)
    platform = Path(flow_home) / "platforms" / PLATFORM
    script = folder / f"{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        odb=results / "6_final.odb", liberty=platform / "lib" / LIBERTY[corner], sdc=SDC,
        rules=platform / "rcx_patterns.rules", scale=RC_SCALE[corner], spef=folder / f"{corner}.spef"))
    code, text = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)],
                     folder / f"{corner}.log", STA_MINUTES)
    if code:
        raise FlowError(f"OpenSTA at {corner} exited with {code}; see {folder / corner}.log")
    try:
        return parse_slacks(text)
    except FlowError as error:
        raise FlowError(f"{corner}: {error}") from None


def kit_drc(gds):
    folder = WORK / "drc"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    runner = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    # Density is a chip-level rule, so it is left to the top level.
    code, text = run([python, str(runner), f"--path={gds}", f"--topcell={DESIGN}",
                      f"--run_dir={folder}", "--mp=1", "--no_density"],
                     WORK / "drc.log", DRC_MINUTES)
    check_drc_log(text + "".join(log.read_text(errors="replace") for log in folder.glob("*.log")))
    reports = sorted(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise FlowError(f"{len(reports)} DRC report databases in {folder}, expected the merged one")
    markers = drc_markers(reports[0])
    # The runner exits 1 on markers, so only a failure without any is an error.
    if code and not markers:
        raise FlowError(f"the kit's DRC exited with {code} and no markers; see {WORK / 'drc.log'}")
    return markers


def main():
    try:
        flow_home = os.environ["FLOW_HOME"]
        os.environ["PDK_ROOT"]
    except KeyError as error:
        print(f"flow: {error.args[0]} is not set", file=sys.stderr)
        return 2

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    try:
        WORK.mkdir(parents=True, exist_ok=True)
        run_flow(flow_home)
        flow_cpu = cpu_seconds()
        for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
            if not (results / name).is_file() or not (results / name).stat().st_size:
                raise FlowError(f"the flow left no {name}")

        slacks = {corner: time_corner(flow_home, corner, results) for corner in LIBERTY}
        routing, antenna = route_violations(read_metrics(logs / "5_2_route.json"))
        cells, core_area = design_size(read_metrics(logs / "6_report.json"))
        markers = kit_drc(results / "6_final.gds")
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    setup, setup_corner = worst_corner(slacks, "setup")
    hold, hold_corner = worst_corner(slacks, "hold")
    for corner in LIBERTY:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"klayout_drc_violations = {markers}")
    print(f"drc_violations = {routing + antenna + markers}")
    print(f"cell_count = {cells}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"flow_cpu_s = {flow_cpu:.0f}")
    print(f"total_cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
