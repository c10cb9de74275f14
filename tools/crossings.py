#!/usr/bin/env python3
"""Run every bench once at each crossing of the specification's ranges and tabulate its figures."""

import argparse
import concurrent.futures
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/pophit_crossings.toml"
LIMITS = "signoff/pophit.limits.toml"
# The one sign-off corner that the crossing runs repeat beside the configuration's own corners
REPEATED_CORNER = "ss_cold"
PARALLEL_RUNS = 4

# Started first so that the short benches fill the gaps at the end.
LONG_BENCHES = ("chain", "supply", "startup")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
FIGURE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)", re.IGNORECASE)
# ngspice prints a .meas result as '%-20s=  %e', which an echo or print line never matches
MEASURE = re.compile(r"^\S+\s*=  [-+]?\d\.\d{6}e[-+]\d{2,3}(\s|$)")
SUMMARY_ITEM = re.compile(rf"^[A-Za-z_]\w*=(?:{NUMBER})(?:\.\.(?:{NUMBER}))?$", re.IGNORECASE)


@dataclass
class Figure:
    values: list = field(default_factory=list)
    measure: bool = True


@dataclass
class Run:
    bench: str
    crossing: str
    status: str = "ok"
    reason: str = ""
    netlist: str = ""
    figures: dict = field(default_factory=dict)


# Configuration and limits

def load_config(path, root=ROOT, seen=None):
    """Corners, benches and rows of a configuration with everything it includes."""
    seen = set() if seen is None else seen
    path = (root / path).resolve()
    if path in seen:
        raise ValueError(f"{path}: included twice")
    seen.add(path)
    data = tomllib.loads(path.read_text())
    merged = {"corner": [], "bench": [], "spec": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, items in load_config(include, root, seen).items():
            merged[key].extend(items)
    for key in merged:
        merged[key].extend(data.get(key, []))
    return merged


def default_crossings(config, limits_config):
    """The repeated sign-off corner, then every corner that the configuration adds to the limits'."""
    signoff = {corner["name"] for corner in limits_config["corner"]}
    return [REPEATED_CORNER] + [corner["name"] for corner in config["corner"]
                                if corner["name"] not in signoff]


def limits_by_figure(specs):
    """{BENCH.NAME: [row, ...]} for the rows that bound a figure."""
    limits = {}
    for row in specs:
        if "min" in row or "max" in row:
            limits.setdefault(row["figure"], []).append(row)
    return limits


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    if row.get("statistic"):
        text = f"{row['statistic']} {text} over {row.get('samples', 0)} samples, not compared"
    elif row.get("corners"):
        text += f" at {', '.join(row['corners'])}"
    if row.get("stretch"):
        text = "stretch " + text
    return text


def misses(value, rows, crossing):
    """Marks for every row that the value falls outside."""
    marks = set()
    for row in rows:
        if row.get("statistic"):
            continue
        outside = (math.isnan(value)
                   or ("min" in row and value < row["min"])
                   or ("max" in row and value > row["max"]))
        if not outside:
            continue
        if row.get("stretch"):
            marks.add("stretch missed")
        elif row.get("corners") and crossing not in row["corners"]:
            marks.add(f"outside the {', '.join(row['corners'])} limit")
        else:
            marks.add("missed")
    return marks


def shown_limits(rows):
    """Rows worth naming in a table: a row of some corners only is left out when one with the
    same bounds holds at every corner."""
    everywhere = {(row.get("min"), row.get("max")) for row in rows
                  if not row.get("corners") and not row.get("stretch") and not row.get("statistic")}
    return [row for row in rows
            if not (row.get("corners") and (row.get("min"), row.get("max")) in everywhere)]


def binding(rows, crossing):
    """Rows on a figure that hold at this crossing, stretch rows and statistics aside."""
    return [row for row in rows if not row.get("stretch") and not row.get("statistic")
            and (not row.get("corners") or crossing in row["corners"])]


# Run logs

def parse_figures(text):
    """{name: Figure} for every 'name = number' line, values in the order printed."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        figure = figures.setdefault(match.group(1), Figure())
        figure.values.append(float(match.group(2)))
        if not MEASURE.match(line.strip()):
            figure.measure = False
    return figures


def run_log(run_dir):
    for name in ("run.log", "command.log"):
        if (run_dir / name).is_file():
            return run_dir / name
    return None


def classify(run, returncode, stdout, run_dir):
    """Fill in a run's status, reason, netlist and figures from signoff's output and its log."""
    for line in stdout.splitlines():
        if line.startswith("Not a sign-off. "):
            run.netlist = line[len("Not a sign-off. "):].split("; runs in")[0]

    prefix = f"{run.bench} {run.crossing}: "
    lines = [line[len(prefix):] for line in stdout.splitlines() if line.startswith(prefix)]
    if returncode not in (0, 1):
        run.status, run.reason = "failed", f"signoff sim exited with {returncode}"
        return run
    if len(lines) != 1:
        run.status, run.reason = "failed", "signoff sim printed no result line for this run"
        return run
    # signoff shortens a long list of figures to '..., name=value and 8 more'
    items = re.sub(r" and \d+ more$", "", lines[0]).split(", ")
    if not all(SUMMARY_ITEM.match(item.strip()) for item in items):
        run.status, run.reason = "void", lines[0] or "no figures"
        return run
    missed_row = any(re.match(r"^row \S+, missed", line) for line in stdout.splitlines())
    if returncode == 1 and not missed_row:
        run.status, run.reason = "failed", "signoff sim exited with 1 and named no missed row"
        return run

    log = run_log(run_dir)
    if log is None:
        run.status, run.reason = "failed", f"no run log in {run_dir}"
        return run
    run.figures = parse_figures(log.read_text(errors="replace"))
    if not run.figures:
        run.status, run.reason = "failed", f"{log} holds no figures"
    return run


# Running

def run_folder(out, bench, crossing):
    return Path(out) / bench / crossing


def command(config, bench, crossing, out):
    return ["signoff", "sim", config, bench, "--corner", crossing, "--samples", "0", "-j", "1",
            "--out", str(run_folder(out, bench, crossing))]


def simulate(config, bench, crossing, out, source):
    """One signoff sim, its output saved beside its folder for a later --tabulate."""
    result = subprocess.run(command(config, bench, crossing, out), cwd=ROOT, capture_output=True,
                            text=True)
    record = {"returncode": result.returncode, "stdout": result.stdout, "stderr": result.stderr,
              "source": source}
    saved = run_folder(out, bench, crossing).with_suffix(".json")
    saved.parent.mkdir(parents=True, exist_ok=True)
    saved.write_text(json.dumps(record, indent=1))
    return record


def collect(out, bench, crossing):
    run = Run(bench, crossing)
    saved = run_folder(out, bench, crossing).with_suffix(".json")
    if not saved.is_file():
        run.status, run.reason = "failed", "not run"
        return run
    record = json.loads(saved.read_text())
    run_dir = run_folder(out, bench, crossing) / "spec" / bench / crossing
    return classify(run, record["returncode"], record["stdout"], run_dir)


# Document

def value_text(values):
    least, greatest = f"{min(values):.4g}", f"{max(values):.4g}"
    return least if least == greatest else f"{least} to {greatest}"


def corner_table(corners):
    lines = ["| Crossing | MOS | VDD (V) | VDDD (V) | Temperature (C) | Resistors | Capacitors "
             "| Sensor leakage (A) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        params = corner.get("params", {})
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} "
                     f"| {params.get('vddd', corner['vdd']):g} | {corner['temp']:g} "
                     f"| {corner.get('res', 'typ')} | {corner.get('cap', 'typ')} "
                     f"| {params.get('ileak', 0):g} |")
    return lines


def bench_table(bench, crossings, runs, limits):
    """Table lines of one bench, and the failures it holds."""
    failures = []
    names = [figure.split(".", 1)[1] for figure in limits if figure.startswith(bench + ".")]
    for crossing in crossings:
        for name, figure in runs[bench, crossing].figures.items():
            if not figure.measure and name not in names:
                names.append(name)

    lines = ["| Figure | Limit | " + " | ".join(crossings) + " |",
             "|---|---|" + "---|" * len(crossings)]
    if not names:
        names = ["(no figure)"]
    for name in names:
        rows = limits.get(f"{bench}.{name}", [])
        cells = []
        for crossing in crossings:
            run = runs[bench, crossing]
            if run.status != "ok":
                cells.append(f"**{run.status}**")
                continue
            figure = run.figures.get(name)
            if figure is None:
                if binding(rows, crossing):
                    failures.append(f"{bench}.{name} not printed at {crossing}")
                    cells.append("**not printed**")
                else:
                    cells.append("not printed")
                continue
            marks = set().union(*(misses(value, rows, crossing) for value in figure.values))
            text = value_text(figure.values)
            if "missed" in marks:
                failures.append(f"{bench}.{name} = {text} at {crossing}")
                text = f"**{text}** missed"
                marks.discard("missed")
            cells.append(" ".join([text] + [f"({mark})" for mark in sorted(marks)]))
        limit = "; ".join(dict.fromkeys(limit_text(row) for row in shown_limits(rows)))
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")

    for crossing in crossings:
        run = runs[bench, crossing]
        if run.status != "ok":
            failures.append(f"{bench} at {crossing} {run.status}: {run.reason}")
    return lines, failures


def netlist_line(bench, crossings, runs):
    netlists = list(dict.fromkeys(runs[bench, crossing].netlist for crossing in crossings
                                  if runs[bench, crossing].netlist))
    if not netlists:
        return "signoff reported no netlist for this bench."
    netlists = [netlist[0].lower() + netlist[1:] for netlist in netlists]
    return "Netlists, as signoff reports them: " + " / ".join(netlists) + "."


def document(config, crossings, benches, runs, limits, stamp):
    corners = {corner["name"]: corner for corner in config["corner"]}
    failures = []
    body = []
    for bench in benches:
        lines, bench_failures = bench_table(bench, crossings, runs, limits)
        failures += bench_failures
        body += ["", f"## {bench}", "", netlist_line(bench, crossings, runs), ""] + lines
        for crossing in crossings:
            run = runs[bench, crossing]
            if run.status != "ok":
                verb = "was voided" if run.status == "void" else "failed"
                body += ["", f"The run at {crossing} {verb}: {run.reason}"]

    text = [
        "# Crossing runs",
        "",
        "The specification's rows are signed off at tt, ss_cold and ff_hot. Supply, temperature "
        "and the passives' corners also meet at other ends of their ranges, so every bench runs "
        "once more at the crossings below, on the same netlists and without mismatch samples. "
        "These runs are a design check and not a sign-off.",
        "",
    ] + corner_table(corners[name] for name in crossings) + [
        "",
        "A figure that has a limit in the specification is compared with every row on it. "
        "A value outside a row that holds at every corner is marked \"missed\", one outside a "
        "row that the specification sets at another corner only is marked \"outside the tt "
        "limit\" (or that corner's), and one outside a stretch row \"stretch missed\". "
        "Mismatch statistics are not compared, because each crossing runs the nominal circuit "
        "alone. A run that failed or was voided counts as a failure, and so "
        "does a figure with a limit that a run did not print. The tables leave out the "
        "intermediate .meas results, which are in each run's log.",
        "",
        stamp,
        "",
        "## Failures",
        "",
    ]
    text += [f"- {failure}" for failure in failures] or [
        "None. Every run finished, and every figure met the rows that hold at its crossing."]
    return "\n".join(text + body) + "\n", failures


def git_state():
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD")
    if not commit:
        return "outside a git checkout"
    changed = git("diff", "--name-only", "HEAD").splitlines()
    if not changed:
        return f"commit {commit}"
    if len(changed) > 4:
        return f"commit {commit} with uncommitted changes to {len(changed)} files"
    return f"commit {commit} with uncommitted changes to {', '.join(changed)}"


def source_fields(state):
    """Commit and cleanliness from git_state's text."""
    match = re.match(r"^commit (\S+)", state)
    commit = match.group(1) if match else ""
    return commit, bool(commit) and state == f"commit {commit}"


def toml_value(value):
    """A record's value as TOML text."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if value is None:
        return '"none"'
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return "nan" if math.isnan(value) else f"{value:.4g}"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise TypeError(f"no TOML form for {value!r}")


def corner_record_text(comments, day, state, command, corners):
    """A record's TOML text: its comment lines, where it came from, and a table a corner."""
    commit, clean = source_fields(state)
    lines = [*comments, "",
             f"date = {toml_value(day)}",
             f"commit = {toml_value(commit)}",
             f"clean = {toml_value(clean)}",
             f"source = {toml_value(state)}",
             f"command = {toml_value(command)}"]
    for corner in corners:
        lines += ["", "[[corner]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in corner.items()]
    return "\n".join(lines) + "\n"


def provenance(config, out, runs, jobs):
    """The line that names the run: command, day and source, from the saved run records."""
    saved = [run_folder(out, bench, crossing).with_suffix(".json") for bench, crossing in runs]
    saved = [path for path in saved if path.is_file()]
    made = max((path.stat().st_mtime for path in saved), default=None)
    day = datetime.date.fromtimestamp(made) if made else datetime.date.today()
    sources = " and ".join(dict.fromkeys(
        json.loads(path.read_text()).get("source", "an unrecorded source") for path in saved))
    return (f"Made by `make crossings` on {day.isoformat()} from {sources or 'no saved run'}. "
            f"Each run is `signoff sim {config} BENCH --corner CROSSING --samples 0 -j 1`, "
            f"at most {jobs} at once, with its folder under {out}/BENCH/CROSSING.")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--bench", action="append", help="this bench only (repeatable)")
    parser.add_argument("--crossing", action="append", help="this crossing only (repeatable)")
    parser.add_argument("--jobs", type=int, default=PARALLEL_RUNS,
                        choices=range(1, PARALLEL_RUNS + 1))
    parser.add_argument("--tabulate", action="store_true", help="tabulate the last runs again")
    args = parser.parse_args(argv)

    config = load_config(args.config)
    limits_config = load_config(args.limits)
    limits = limits_by_figure(limits_config["spec"])
    corners = [corner["name"] for corner in config["corner"]]
    known = [bench["name"] for bench in config["bench"]]
    crossings = args.crossing or default_crossings(config, limits_config)
    benches = args.bench or [bench["name"] for bench in config["bench"]
                             if "no_corners" not in bench]
    unknown = [name for name in crossings if name not in corners]
    unknown += [name for name in benches if name not in known]
    if unknown:
        parser.error(f"not in {args.config}: {', '.join(unknown)}")

    if not args.tabulate:
        source = git_state()
        order = sorted(benches, key=lambda bench: bench not in LONG_BENCHES)
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {pool.submit(simulate, args.config, bench, crossing, args.out, source):
                    (bench, crossing)
                    for bench in order for crossing in crossings}
            for job in concurrent.futures.as_completed(jobs):
                bench, crossing = jobs[job]
                print(f"{bench} {crossing}: exit {job.result()['returncode']}", flush=True)

    runs = {(bench, crossing): collect(args.out, bench, crossing)
            for bench in benches for crossing in crossings}
    text, failures = document(config, crossings, benches, runs, limits,
                              provenance(args.config, args.out, runs, args.jobs))
    Path(ROOT / args.doc).write_text(text)
    print(f"{len(runs)} runs, {len(failures)} failures, written to {args.doc}")
    for failure in failures:
        print("  " + failure)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
