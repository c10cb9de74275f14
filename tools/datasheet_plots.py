#!/usr/bin/env python3
"""Draws the datasheet's plots from a sign-off run of signoff/pophit.toml."""

import argparse
import csv
import datetime
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
TRACE_SIGNALS = ("pre", "restore", "hold", "clamp", "az", "thr", "strobe", "hit", "ready")


class PlotError(Exception):
    pass


def read_csv(path, columns):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path} has no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise PlotError(f"{path} has no rows")
    try:
        return [{name: float(row[name]) for name in columns} for row in rows]
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None


def corner_values(values_csv, row):
    """One figure of spec/values.csv at each corner, as {corner: value}."""
    if not values_csv.is_file():
        raise PlotError(f"{values_csv} is missing")
    found = {}
    with values_csv.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") == row and record.get("where") in CORNERS:
                try:
                    found[record["where"]] = float(record["value"])
                except ValueError:
                    raise PlotError(f"{values_csv}: {row} at {record['where']} reads {record['value']!r}") from None
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{values_csv} has no {row} at {', '.join(missing)}")
    return found


def read_figures(path, names):
    """Named 'name = number' lines of a bench's log."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise PlotError(f"{path}: {name.strip()} reads {value.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path} has no {', '.join(missing)}")
    return found


def parse_trace(text):
    """The row trace testbench's table, as {signal: [(time_ns, level)]}."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    header = next((line for line in lines if line and line[0] == "time_ns"), None)
    if header is None:
        raise PlotError("the row trace has no header line")
    trace = {name: [] for name in header[1:]}
    for line in lines[lines.index(header) + 1:]:
        if not line[0].isdigit():
            continue
        if len(line) != len(header):
            raise PlotError(f"row trace line has {len(line)} fields: {' '.join(line)}")
        if any(level not in ("0", "1") for level in line[1:]):
            raise PlotError(f"unknown level in the row trace at {line[0]} ns")
        for name, level in zip(header[1:], line[1:]):
            trace[name].append((int(line[0]), int(level)))
    if not trace[header[1]]:
        raise PlotError("the row trace has no samples")
    return trace


def run_trace(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "row_trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "sequencer.sv"),
                    str(ROOT / "tb" / "row_trace_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return parse_trace(result.stdout)


def plot_timing(trace, path):
    figure, axis = plt.subplots(figsize=(7.5, 3.6))
    names = ("clk",) + TRACE_SIGNALS
    for index, name in enumerate(names):
        base = (len(names) - 1 - index) * 1.5
        times = [time for time, _ in trace[name]]
        levels = [base + level for _, level in trace[name]]
        axis.step(times, levels, where="post", linewidth=0.9 if name == "clk" else 1.3)
        axis.text(times[0] - 4, base + 0.3, name.upper(), ha="right", va="center", fontsize=8)
    start = trace["clk"][0][0]
    axis.set_xlim(start, trace["clk"][-1][0])
    axis.set_yticks([])
    axis.set_xlabel("time (ns), PD released at 22 ns, sampled every 1 ns")
    axis.set_title("End of wake-up and two rows (RTL, Icarus)", fontsize=9)
    for spine in ("left", "right", "top"):
        axis.spines[spine].set_visible(False)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_gain(gain, step, path, run_name):
    figure, axis = plt.subplots(figsize=(5, 3))
    positions = range(len(CORNERS))
    axis.bar(positions, [gain[corner] for corner in CORNERS], color="#4477aa", width=0.5)
    axis.axhline(60, color="#cc3311", linewidth=1, linestyle="--", label="specification, at least 60")
    axis.set_xticks(list(positions), CORNERS)
    axis.set_ylabel("charge gain on NC - NR (uV/e-)")
    for position, corner in zip(positions, CORNERS):
        axis.text(position, gain[corner] + 1, f"{gain[corner]:.1f}\nstep {step[corner]:.1f} mV",
                  ha="center", fontsize=8)
    axis.set_ylim(0, max(gain.values()) * 1.3)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title(f"Charge gain over corners\n{run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_scurves(model_folders, path, run_name):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner, folder in model_folders.items():
        points = read_csv(folder / "model_scurve.csv", ("charge_e", "hit_fraction"))
        figures = read_figures(folder / "command.log", ("threshold_transistor_e", "threshold_model_e"))
        line, = axis.plot([point["charge_e"] for point in points],
                          [100 * point["hit_fraction"] for point in points], label=corner)
        axis.axvline(figures["threshold_transistor_e"], color=line.get_color(), linestyle=":", linewidth=1)
    axis.set_xlabel("charge on IN (e-)")
    axis.set_ylabel("hits (% of rows)")
    axis.set_title(f"Model S-curves at VTH = 0.17 V, transistor 50% points dotted\n{run_name}", fontsize=8)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_fake_hits(model_folders, path, run_name):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner, folder in model_folders.items():
        points = read_csv(folder / "model_fake_hit.csv", ("vth_v", "computed_probability"))
        points = [point for point in points if point["computed_probability"] > 0]
        axis.semilogy([1e3 * point["vth_v"] for point in points],
                      [point["computed_probability"] for point in points], marker="o", markersize=3,
                      label=corner)
    axis.axhline(1e-6, color="#cc3311", linewidth=1, linestyle="--", label="specification, 1e-6")
    axis.axvline(180, color="grey", linewidth=1, linestyle=":")
    axis.set_ylim(1e-20, 1)
    axis.set_xlabel("VTH (mV)")
    axis.set_ylabel("fake hits per row")
    axis.set_title(f"Fake-hit probability from the model's noise\n{run_name}", fontsize=8)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/pophit", help="the sign-off run's folder")
    parser.add_argument("--out", default="doc", help="where the PNG files go")
    parser.add_argument("--name", help="the run, as plot titles name it (default: the configuration and the report's date)")
    arguments = parser.parse_args(argv)

    run = ROOT / arguments.run
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    report = run / "report.json"
    if not report.is_file():
        print(f"datasheet_plots: {report} is missing", file=sys.stderr)
        return 1
    if arguments.name is None:
        day = datetime.date.fromtimestamp(report.stat().st_mtime).isoformat()
        arguments.name = f"signoff run signoff/pophit.toml, {day}"
    try:
        values = run / "spec" / "values.csv"
        plot_gain(corner_values(values, "charge_gain"), corner_values(values, "threshold_step"),
                  out / "gain_corners.png", arguments.name)
        models = {corner: run / "spec" / "model" / corner for corner in CORNERS}
        plot_scurves(models, out / "model_scurves.png", arguments.name)
        plot_fake_hits(models, out / "model_fake_hits.png", arguments.name)
        plot_timing(run_trace(ROOT / "build" / "datasheet"), out / "row_timing.png")
    except (PlotError, subprocess.CalledProcessError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
