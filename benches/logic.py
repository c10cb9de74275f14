#!/usr/bin/env python3
"""Sequencer around the real-number channel in Icarus: the self-checking testbench and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ARGS = "model/pophit_tt.args"
MODEL_PLUSARGS = ("gain_uv_per_e", "threshold_mv_per_v", "offset_mv", "noise_mv", "seed")
SOURCES = ("rtl/sequencer.sv", "model/pophit_channel.sv")
TIMEOUT_S = 600

# What each testbench prints, and the least count of each that its scenario
# runs. A run that stops short of these has not checked what it claims.
LOGIC_FIGURES = ("failures", "rows", "cycles", "decisions_checked", "decisions_unclear",
                 "stray_charges", "power_downs", "short_pulses", "clock_stops")
LOGIC_LEAST = {"rows": 3000, "cycles": 45000, "decisions_checked": 1500, "stray_charges": 1000,
               "power_downs": 30, "short_pulses": 20, "clock_stops": 20}
RESET_FIGURES = ("unknown_outputs", "reset_cycles")
RESET_LEAST = {"reset_cycles": 2 + 300 + 10 * 12}

TESTBENCHES = (("logic_tb", "tb/logic_tb.sv", LOGIC_FIGURES, LOGIC_LEAST),
               ("reset_tb", "tb/reset_tb.sv", RESET_FIGURES, RESET_LEAST))

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
PLUSARG = re.compile(r"^\+([A-Za-z_]\w*)=(\S+)$")


def read_plusargs(path):
    """The model's plusargs, one +name=value a line, with # comments and blank lines."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing; make model-args writes it")
    plusargs = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = PLUSARG.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a +name=value line: {line!r}")
        name, value = match.groups()
        if name in plusargs:
            raise ValueError(f"{path}:{number}: +{name} given twice")
        try:
            float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: +{name} is not a number: {value!r}") from None
        plusargs[name] = value
    missing = [name for name in MODEL_PLUSARGS if name not in plusargs]
    if missing:
        raise ValueError(f"{path}: no {', '.join('+' + name for name in missing)}")
    return [f"+{name}={value}" for name, value in plusargs.items()]


def parse_counts(text, names):
    """{name: count} of the named 'name = N' lines; each must be printed exactly once as a
    whole number of at least zero."""
    counts = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in counts:
            raise ValueError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise ValueError(f"{name} is not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in names if name not in counts]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return counts


def check_least(counts, least, testbench):
    short = [f"{name} {counts[name]} (at least {least[name]})" for name in least
             if counts[name] < least[name]]
    if short:
        raise ValueError(f"{testbench} stopped short: {', '.join(short)}")


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {folder / log_name}")
    return result.stdout


def run_testbench(folder, name, source, plusargs, root=ROOT):
    sources = [str(root / path) for path in SOURCES + (source,)]
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", *sources], folder, f"{name}.compile.log")
    return run(["vvp", "-n", f"{name}.vvp", *plusargs], folder, f"{name}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--args", default=str(ROOT / ARGS), help="the model's plusargs file")
    options = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        plusargs = read_plusargs(options.args)
        for name, source, names, least in TESTBENCHES:
            output = run_testbench(folder, name, source, plusargs)
            counts = parse_counts(output, names)
            check_least(counts, least, name)
            figures.update(counts)
            for line in output.splitlines():
                if line.startswith(("failure at", "unknown at")):
                    print(f"{name}: {line}", file=sys.stderr)
    except (ValueError, RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in ("failures", "unknown_outputs") + LOGIC_FIGURES[1:] + RESET_FIGURES[1:]:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
