#!/usr/bin/env python3
"""Noise on NC - NR over the window, split by device group, at tt, ss_cold and ff_hot."""

import argparse
import concurrent.futures
import datetime
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools.crossings import corner_record_text, git_state  # noqa: E402
from tools.record_rows import netlist_text  # noqa: E402


def load_model():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load_model()
BenchError = model.BenchError

CONFIG = "signoff/pophit.toml"
BENCH = "noise_breakdown"
CORNERS = ("tt", "ss_cold", "ff_hot")
DEVICES_FILE = "hold_devices.txt"

# Device groups by instance path, first match wins; the rest is other
GROUPS = (
    ("input", ("xpre.xmin",)),
    ("load_cascode", ("xpre.xmload", "xpre.xmcas", "xpre.xmcut")),
    ("bias", ("xbias.",)),
    ("feedback", ("xpre.xmfb", "xpre.xmdum")),
    ("threshold_switches", ("xclamp.xmtv", "xclamp.xmts")),
    ("clamp", ("xclamp.",)),
    ("discriminator", ("xdisc.",)),
)
GROUP_NAMES = tuple(name for name, _ in GROUPS) + ("other",)

# Noise sources of one device in ngspice's .noise: the PSP MOS of the kit and resistors
SOURCE_SUFFIXES = ("flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs", "rbulk",
                   "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell", "thermal", "1overf")

# Densities below this (V^2/Hz) are read as silence, so that log-log interpolation works
POWER_FLOOR = 1e-40

# The parts must add up to the total within this share of its power
SUM_TOLERANCE = 0.02

TOP_DEVICES = 12
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


# Grouping

def instance(column):
    """Instance path of a noise column: onoise_n.xpre.xmin.nsg13_lv_nmos is xpre.xmin."""
    name = column.lower()
    if not name.startswith("onoise_"):
        raise BenchError(f"not an output noise column: {column}")
    name = name[len("onoise_"):]
    parts = name.split(".")
    if len(parts) >= 3 and len(parts[0]) == 1:
        return ".".join(parts[1:-1])
    return name


def group_of(path):
    """Group of an instance path. A pattern ending in a dot takes a whole block."""
    for name, patterns in GROUPS:
        for pattern in patterns:
            if path.startswith(pattern) if pattern.endswith(".") else path == pattern:
                return name
    return "other"


def device_columns(names):
    """{instance path: column} of every device's own total, leaving out its single sources.

    A device's sources are its total's name plus a known suffix, and a column is a total
    when it is not such a source of another column.
    """
    present = set(names)
    devices = {}
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        stem, _, suffix = name.rpartition("_")
        if suffix in SOURCE_SUFFIXES and stem in present:
            continue
        path = instance(name)
        if path in devices:
            raise BenchError(f"two noise totals for {path}")
        devices[path] = name
    if not devices:
        raise BenchError("no device noise columns")
    return devices


# Arithmetic

def read_spectra(path):
    """(frequencies, {column: density}) of a wrdata file of a .noise run's noise1 plot."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise BenchError(f"{path} holds no spectra")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise BenchError(f"{path} holds a line that is not numbers") from None
    if any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path} is not {len(names)} finite columns")
    data = np.array(rows)
    if data.ndim != 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} is not {len(names)} finite columns")
    if "onoise_spectrum" not in names:
        raise BenchError(f"{path} has no onoise_spectrum")
    if np.any(data < 0):
        raise BenchError(f"{path} holds a negative density")
    spectra = {}
    for index, name in enumerate(names[1:], 1):
        spectra.setdefault(name, data[:, index])
    return data[:, 0], spectra


def window_power(freqs, density, window=model.WINDOW):
    """Power in V^2 of a density's double-sampled part over the window, by the model's cds_noise."""
    power = np.asarray(density, dtype=float) ** 2
    if not np.any(power > POWER_FLOOR):
        return 0.0
    return model.cds_noise(freqs, np.sqrt(np.maximum(power, POWER_FLOOR)), window) ** 2


def breakdown(freqs, spectra, window=model.WINDOW):
    """Window noise of the total, of every device and of every group, in V rms."""
    total = math.sqrt(window_power(freqs, spectra["onoise_spectrum"], window))
    if total <= 0:
        raise BenchError("the total noise is zero")
    devices = {path: window_power(freqs, spectra[column], window)
               for path, column in device_columns(list(spectra)).items()}
    groups = dict.fromkeys(GROUP_NAMES, 0.0)
    for path, power in devices.items():
        groups[group_of(path)] += power
    summed = sum(groups.values())
    return {"total": total, "sum": math.sqrt(summed),
            "groups": {name: math.sqrt(power) for name, power in groups.items()},
            "devices": {path: math.sqrt(power) for path, power in devices.items()}}


def check_sum(result, tolerance=SUM_TOLERANCE):
    """The parts' power must add up to the total's."""
    ratio = (result["sum"] / result["total"]) ** 2
    if not abs(ratio - 1) <= tolerance:
        raise BenchError(f"the parts add up to {100 * ratio:.1f}% of the total's power")


# Bench, inside signoff

def bench():
    try:
        env = model.environment()
        folder = env["folder"]
        vth = model.deck_parameter(model.FRONTEND_DECK.read_text(), model.VTH_PATTERN, "VTH")
        preamp = model.preamp_noise(folder, env["header"], env["netlist"], vth)
        print(f"out_hold_error_mv = {preamp['out_hold_error_mv']:.4g}")
        model.check_hold_point(preamp["out_hold_error_mv"])
        result = breakdown(*read_spectra(folder / DEVICES_FILE))
        check_sum(result)
    except (BenchError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"noise_breakdown: {error}", file=sys.stderr)
        return 1
    print(f"noise_total_mv = {result['total'] * 1e3:.5g}")
    print(f"noise_sum_mv = {result['sum'] * 1e3:.5g}")
    for name in GROUP_NAMES:
        print(f"noise_{name}_mv = {result['groups'][name] * 1e3:.5g}")
    ranked = sorted(result["devices"].items(), key=lambda item: -item[1])
    for path, value in ranked[:TOP_DEVICES]:
        print(f"device {path} {group_of(path)} {value * 1e3:.5g}")
    return 0


# Record, outside signoff

DEVICE_LINE = re.compile(r"^device (\S+) (\S+) (\S+)$")


def command(corner, out):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", f"{out}/{corner}"]


def simulate(corner, out):
    result = subprocess.run(command(corner, out), cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def parse_log(text):
    """Total, sum, groups (mV) and the largest devices of a bench log; all must be there."""
    wanted = ["noise_total_mv", "noise_sum_mv"] + [f"noise_{name}_mv" for name in GROUP_NAMES]
    found, devices = {}, []
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match and match.group(1) in wanted:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{match.group(1)} is not a noise: {value}")
            found[match.group(1)] = value
        device = DEVICE_LINE.match(line)
        if device:
            try:
                devices.append((device.group(1), device.group(2), float(device.group(3))))
            except ValueError:
                raise ValueError(f"unreadable device line: {line!r}") from None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    if found["noise_total_mv"] <= 0:
        raise ValueError("the total noise is zero")
    return found, devices


def collect(corner, out, returncode, output):
    """One corner's record: its figures, or the reason it has none."""
    folder = ROOT / out / corner / "spec" / BENCH / corner
    log = folder / "command.log"
    if returncode != 0:
        said = [line.strip() for line in output.splitlines()
                if line.startswith((BENCH, "noise_breakdown:"))]
        reason = f"signoff sim exited with {returncode}" + (f" ({said[-1]})" if said else "")
        return {"name": corner, "status": "failed", "reason": reason}
    try:
        figures, devices = parse_log(log.read_text(errors="replace"))
    except (OSError, ValueError) as error:
        return {"name": corner, "status": "failed", "reason": str(error)}
    record = {"name": corner, "status": "ok"}
    record.update({name[len("noise_"):]: value for name, value in figures.items()})
    record["devices"] = [f"{path} ({group}) {value:.3g} mV" for path, group, value in devices]
    cells = folder / "cells.spice"
    record["netlists"] = netlist_text(cells.read_text()) if cells.is_file() else "unknown netlists"
    return record


def record_text(corners, state, day, out):
    comments = [
        f"# Generated by tools/noise_breakdown.py (make noise-breakdown) on {day}. "
        "Edit the script, not this file.",
        "# The model bench's hold-state .noise on NC - NR, each device's spectrum weighted by the",
        "# double sampling from the az release to the strobe (50 ns), in mV rms. The groups add in",
        "# power to the total, and sum_mv is that sum. A .noise estimate, not a transient.",
    ]
    return corner_record_text(comments, day, state, ' '.join(command('CORNER', out)), corners)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", nargs="?", choices=("record", "bench"), default="record",
                        help="bench runs inside signoff at one corner")
    parser.add_argument("--out", default="build/noise_breakdown")
    parser.add_argument("--record", default="records/noise_breakdown.toml")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.mode == "bench":
        return bench()

    corners = tuple(args.corner or CORNERS)
    state = git_state()
    day = datetime.date.today().isoformat()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {corner: pool.submit(simulate, corner, args.out) for corner in corners}
    records = [collect(corner, args.out, *jobs[corner].result()) for corner in corners]

    (ROOT / args.record).write_text(record_text(records, state, day, args.out))
    for record in records:
        if record["status"] == "ok":
            parts = ", ".join(f"{name} {record[f'{name}_mv']:.3g}" for name in GROUP_NAMES)
            print(f"{record['name']}: {record['total_mv']:.3g} mV rms on NC - NR "
                  f"(parts add to {record['sum_mv']:.3g}): {parts}")
        else:
            print(f"{record['name']}: failed, {record['reason']}")
    print(f"written to {args.record}")
    return 0 if all(record["status"] == "ok" for record in records) else 1


if __name__ == "__main__":
    sys.exit(main())
