#!/usr/bin/env python3
"""Run the random row bench at the specification's corners and write doc/rows_record.md."""

import argparse
import concurrent.futures
import datetime
import importlib.util
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.crossings import git_state  # noqa: E402

CONFIG = "records/pophit_records.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
PARALLEL_RUNS = 3

FIGURES = ("rows_run", "wrong_decisions", "smallest_hit_margin_mv", "smallest_hit_margin_row",
           "largest_miss_margin_mv", "largest_miss_margin_row")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
ROW_NOTE = re.compile(r"^row (\d+): (.*), margin \S+ mV$")
WRONG_ROW = re.compile(r"^wrong row \d+: .*$")


def rows_bench():
    spec = importlib.util.spec_from_file_location("rows_bench", ROOT / "benches" / "rows.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_corners(path, root=ROOT):
    """{name: corner} of a configuration and everything it includes."""
    data = tomllib.loads((root / path).read_text())
    corners = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        corners.update(load_corners(include, root))
    corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    return corners


# Runs

def command(corner, out):
    return ["signoff", "sim", CONFIG, "rows", "--corner", corner, "--samples", "0", "-j", "1",
            "--out", f"{out}/{corner}"]


def simulate(corner, out):
    """One signoff sim, saved beside its folder so that --tabulate can read it again."""
    started = datetime.datetime.now()
    result = subprocess.run(command(corner, out), cwd=ROOT, capture_output=True, text=True)
    record = {"returncode": result.returncode, "stdout": result.stdout, "stderr": result.stderr,
              "command": " ".join(command(corner, out)), "started": started.isoformat(),
              "minutes": (datetime.datetime.now() - started).total_seconds() / 60}
    saved = ROOT / out / f"{corner}.json"
    saved.parent.mkdir(parents=True, exist_ok=True)
    saved.write_text(json.dumps(record, indent=1))
    return record


def parse_log(text):
    """Figures, wrong-row lines and row notes of the bench's output. Every figure must be
    printed exactly once as a number."""
    figures, wrong, notes = {}, [], {}
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in figures:
                raise ValueError(f"{match.group(1)} printed twice")
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
        elif WRONG_ROW.match(line):
            wrong.append(line[len("wrong "):])
        elif ROW_NOTE.match(line):
            row, text = ROW_NOTE.match(line).groups()
            notes[int(row)] = text
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    if figures["wrong_decisions"] != len(wrong):
        raise ValueError(f"{figures['wrong_decisions']:g} wrong decisions, {len(wrong)} listed")
    return figures, wrong, notes


def netlist_text(cells):
    """Which cells were extracted and which were schematics, from the run's cells.spice."""
    extracted, schematic = [], []
    for line in cells.splitlines():
        match = re.match(r"^\* (pophit_\w+)(, extracted.*)?$", line)
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        return "unknown netlists"
    parts = []
    if schematic:
        parts.append("schematics of " + ", ".join(schematic))
    if extracted:
        parts.append("the extracted layout of " + ", ".join(extracted))
    return " with ".join(parts)


def collect(corner, out):
    run = {"corner": corner, "status": "failed", "reason": "", "figures": {}, "wrong": [],
           "notes": {}, "netlist": "", "day": ""}
    saved = ROOT / out / f"{corner}.json"
    if not saved.is_file():
        run["reason"] = "not run"
        return run
    record = json.loads(saved.read_text())
    run["day"] = record["started"][:10]
    folder = ROOT / out / corner / "spec" / "rows" / corner
    log = folder / "command.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    if (folder / "cells.spice").is_file():
        run["netlist"] = netlist_text((folder / "cells.spice").read_text())

    if record["returncode"] != 0:
        said = [line for line in (text + record["stdout"] + record["stderr"]).splitlines()
                if line.startswith("rows:")] or (record["stdout"] + record["stderr"]).splitlines()
        run["reason"] = f"signoff sim exited with {record['returncode']}" + (
            f" ({said[-1].strip()})" if said else "")
        return run
    if not text:
        run["reason"] = f"no bench output in {log.relative_to(ROOT)}"
        return run
    try:
        run["figures"], run["wrong"], run["notes"] = parse_log(text)
    except ValueError as error:
        run["reason"] = str(error)
        return run
    run["status"] = "ok"
    return run


# Document

def margin_cell(run, figure):
    value = run["figures"][f"{figure}_mv"]
    row = int(run["figures"][f"{figure}_row"])
    note = run["notes"].get(row, "").split(", before")[0]
    return f"{value:.3g} (row {row}, {note})" if note else f"{value:.3g} (row {row})"


def corner_text(corner):
    params = corner.get("params", {})
    return (f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, "
            f"VDDD {params.get('vddd', corner['vdd']):g} V, {corner['temp']:g} C)")


def pair_sentence(charges, bench):
    pairs = list(zip(charges, charges[1:]))
    counts = {pair: pairs.count(pair) for pair in bench.HARD_PAIRS}
    small = [f"after {earlier} e- ({counts[earlier, later]})"
             for earlier, later in bench.HARD_PAIRS if later == 360]
    quiet = [f"after {earlier} e- ({counts[earlier, later]})"
             for earlier, later in bench.HARD_PAIRS if later == 0]
    small[0] = small[0].replace(")", " times)")
    return ("Among them, 360 e- follows directly " + ", ".join(small[:-1]) + " and " + small[-1]
            + ", and 0 e- follows directly " + " and ".join(quiet) + ".")


def document(runs, corners, out, stamp):
    bench = rows_bench()
    charges = bench.pattern()
    lines = [
        "<!-- Generated by tools/record_rows.py through make record-rows. "
        "Edit the script, not this file. -->",
        "# Random rows through the whole channel",
        "",
        "The whole channel runs with the sequencer in the loop and the stimuli of the chain "
        f"bench, through one wake-up and then {len(charges)} rows. Each row's charge is drawn "
        "with equal weights from 0, 360, 1640 and 16400 e- by a generator with the fixed seed "
        f"{bench.SEED}, so every run sees the same sequence. {pair_sentence(charges, bench)}",
        "",
        "A row's registered HIT is read in the middle of the next row and compared with the "
        "expected decision, which is a hit for any charge and none for 0 e-. A level between "
        "20 % and 80 % of VDDD counts as a wrong decision. The margin of a row is the change of "
        "NC - NR from the auto-zero release (40.5 ns into the row) to just before the strobe "
        "(89.5 ns). The threshold is already subtracted, so a row with charge should have a "
        "positive margin and a quiet row a negative one.",
        "",
        "| Corner | Rows | Wrong decisions | Smallest hit margin (mV) | Largest miss margin (mV) |",
        "|---|---|---|---|---|",
    ]
    for run in runs:
        name = corner_text(corners[run["corner"]]) if run["corner"] in corners else run["corner"]
        if run["status"] != "ok":
            lines.append(f"| {name} | **failed** | | | |")
            continue
        figures = run["figures"]
        wrong = int(figures["wrong_decisions"])
        lines.append(f"| {name} | {int(figures['rows_run'])} | "
                     f"{f'**{wrong}**' if wrong else wrong} | "
                     f"{margin_cell(run, 'smallest_hit_margin')} | "
                     f"{margin_cell(run, 'largest_miss_margin')} |")

    lines += ["", "## Wrong decisions and failed runs", ""]
    problems = []
    for run in runs:
        if run["status"] != "ok":
            problems.append(f"- The run at {run['corner']} failed: {run['reason']}.")
        problems += [f"- {run['corner']}, {wrong}" for wrong in run["wrong"]]
    lines += problems or ["None. Every run finished, and every row got the expected decision."]

    netlists = list(dict.fromkeys(run["netlist"] for run in runs if run["netlist"]))
    lines += [
        "",
        "## Source",
        "",
        stamp,
        "",
        "The runs use the " + (" / ".join(netlists) or "netlists that signoff chose") + ". "
        "They are a design check on the nominal circuit, without mismatch, and not a sign-off.",
    ]
    return "\n".join(lines) + "\n", problems


def stamp_text(runs, out, source):
    days = sorted({run["day"] for run in runs if run["day"]}) or ["no day (nothing was run)"]
    return (f"Made by `make record-rows` on {', '.join(days)} from {source}. Each corner is "
            f"`{' '.join(command('CORNER', out))}`, at most {PARALLEL_RUNS} at once.")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--doc", default="doc/rows_record.md")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--tabulate", action="store_true", help="tabulate the last runs again")
    args = parser.parse_args(argv)
    chosen = args.corner or list(CORNERS)

    source_file = ROOT / args.out / "source.txt"
    if not args.tabulate:
        source_file.parent.mkdir(parents=True, exist_ok=True)
        source_file.write_text(git_state())
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            jobs = {pool.submit(simulate, corner, args.out): corner for corner in chosen}
            for job in concurrent.futures.as_completed(jobs):
                print(f"rows {jobs[job]}: exit {job.result()['returncode']}", flush=True)
    source = source_file.read_text() if source_file.is_file() else "an unrecorded source"

    runs = [collect(corner, args.out) for corner in chosen]
    text, problems = document(runs, load_corners(CONFIG), args.out,
                              stamp_text(runs, args.out, source))
    (ROOT / args.doc).write_text(text)
    print(f"{len(runs)} runs written to {args.doc}")
    for problem in problems:
        print("  " + problem[2:])
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
