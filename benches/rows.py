#!/usr/bin/env python3
"""Whole channel with the sequencer through a seeded random sequence of rows after one wake-up."""

import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CHARGES = (0, 360, 1640, 16400)
ROWS = 200
SEED = 1

# A small charge after a large one tests the restore, and a quiet row after
# a large one tests the clamp and the auto-zero. Every one of these pairs
# (earlier, later) must be in the sequence.
HARD_PAIRS = ((16400, 360), (1640, 360), (360, 360), (1640, 0), (16400, 0))

# Row timing in ps, as in the chain bench. The release at 501 ns is
# synchronised at 505 and 515 ns, so the first row starts 3 us after 515 ns.
ROW_PS = 100_000
FIRST_ROW_PS = 3_515_000
CHARGE_AT_PS = 55_000
CHARGE_PS = 5_000
CHARGE_EDGE_PS = 100
AZ_RELEASE_PS = 40_500
BEFORE_STROBE_PS = 89_500
HIT_READ_PS = 50_000
SUPPLY_READ_PS = 3_000_000

# HIT swings rail to rail. A level between these fractions of VDDD is an
# undefined bridge output, which counts as a wrong decision.
HIT_LOW = 0.2
HIT_HIGH = 0.8

DECK = """\
PopHit whole channel with the sequencer: one wake-up, then {rows} rows of seeded random charge
.include {header}
.include {netlist}
.include {root}/spice/channel.sp
.include {root}/benches/sequencer_cosim.inc

.param vth_v = 0.17
.param q_e = 1.602e-19
.param t_edge = 150p
.param i360 = {{360 * q_e / 5n}}
.param i1640 = {{1640 * q_e / 5n}}
.param i16400 = {{16400 * q_e / 5n}}

* Supplies
V_vdd vdd 0 {{vdd}}
V_vddd vddd 0 {{vddd}}

* Clock and power-down, through source resistance
V_clk clk_src 0 pulse(0 {{vddd}} 5n {{t_edge}} {{t_edge}} {{5n - t_edge}} 10n)
R_clk clk_src clk 1k
V_pd pd_src 0 pwl(0 0 2n 0 {{2n + t_edge}} {{vddd}} 501n {{vddd}} {{501n + t_edge}} 0)
R_pd pd_src pd 1k

* Bias current source, a PMOS mirror on its own supply switched off by PD
V_source vsource 0 {{vdd}}
I_ref pbias_d 0 1u
XM_bias_ref pbias_d pbias_d vsource vsource sg13_lv_pmos w=4u l=2u
XM_bias_out pbias_o pbias_d vsource vsource sg13_lv_pmos w=4u l=2u
XM_bias_sw ibias pd pbias_o vsource sg13_lv_pmos w=1u l=0.13u

* Threshold
V_vth vth_src 0 {{vth_v}}
R_vth vth_src vth 10k

* Sensor
C_diode in 0 4f
I_leak in 0 {{ileak}}
I_charge in 0 pwl(0 0
{pulses})

* Channel and sequencer
xdut vdd 0 in ibias vth bias_en_d pre_d restore_d hold_d clamp_d az_d thr_d strobe_d dec pophit_channel
xseq clk pd dec bias_en_d pre_d restore_d hold_d clamp_d az_d thr_d strobe_d hit ready sequencer_cosim
C_dec dec 0 3f
C_hit hit 0 5f
C_ready ready 0 5f

.control
set num_threads=1
save v(hit) v(vddd) v(xdut.nc) v(xdut.nr)
tran 1n {stop_ps}p
let input_diff = v(xdut.nc) - v(xdut.nr)
{measures}
.endc

.end
"""

MEASURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s+=\s+(\S+)(?:\s|$)")


# Pattern

def missing_pairs(charges):
    present = set(zip(charges, charges[1:]))
    return [pair for pair in HARD_PAIRS if pair not in present]


def pattern(rows=ROWS, seed=SEED):
    """Row charges in e-, drawn with equal weights from CHARGES."""
    if rows < 2:
        raise ValueError("at least two rows are needed")
    generator = random.Random(seed)
    charges = [generator.choice(CHARGES) for _ in range(rows)]
    missing = missing_pairs(charges)
    if missing:
        raise ValueError(f"seed {seed} gives no {', '.join(pair_text(pair) for pair in missing)}")
    return charges


def pair_text(pair):
    return f"{pair[1]} e- after {pair[0]} e-"


def expected_hits(charges):
    return [charge > 0 for charge in charges]


def context(charges, row):
    """The charge of a row (from 1) with its neighbours, for a report line."""
    index = row - 1
    before = "wake-up" if index == 0 else f"{charges[index - 1]} e-"
    text = f"{charges[index]} e- after {before}"
    if index + 1 < len(charges):
        text += f", before {charges[index + 1]} e-"
    return text


# Deck

def row_start_ps(index):
    return FIRST_ROW_PS + index * ROW_PS


def charge_pulses(charges):
    lines = []
    for index, charge in enumerate(charges):
        if charge == 0:
            continue
        start = row_start_ps(index) + CHARGE_AT_PS
        end = start + CHARGE_PS
        level = f"{{i{charge}}}"
        lines.append(f"+ {start}p 0 {start + CHARGE_EDGE_PS}p {level} "
                     f"{end - CHARGE_EDGE_PS}p {level} {end}p 0")
    if not lines:
        lines.append(f"+ {row_start_ps(len(charges))}p 0")
    lines[-1] += ")"
    return "\n".join(lines)


def measure_times(rows):
    """{name: time in ps} of every measure; row n's decision is read in row n + 1."""
    times = {"supply": SUPPLY_READ_PS}
    for index in range(rows):
        row = index + 1
        times[f"hit{row}"] = row_start_ps(index + 1) + HIT_READ_PS
        times[f"release{row}"] = row_start_ps(index) + AZ_RELEASE_PS
        times[f"strobe{row}"] = row_start_ps(index) + BEFORE_STROBE_PS
    return times


def measure_lines(rows):
    lines = []
    for name, time in measure_times(rows).items():
        if name == "supply":
            quantity = "v(vddd)"
        elif name.startswith("hit"):
            quantity = "v(hit)"
        else:
            quantity = "input_diff"
        lines.append(f"meas tran {name} find {quantity} at={time}p")
    return "\n".join(lines)


def deck_text(charges, header, netlist, root=ROOT):
    stop = row_start_ps(len(charges)) + HIT_READ_PS + 10_000
    return DECK.format(rows=len(charges), header=header, netlist=netlist, root=root,
                       pulses=charge_pulses(charges), stop_ps=stop,
                       measures=measure_lines(len(charges)))


# Results

def read_measures(text, names):
    """Values of the named measures in ngspice's output. A measure that is missing, repeated
    or not a finite number is an error, never a value."""
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise ValueError(f"measure {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"measure {name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"measure {name} is not finite: {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise ValueError(f"measure missing from the simulation output: {shown}")
    return found


def decision(level, vddd):
    """True for a hit, False for none, None for an undefined level."""
    if vddd <= 0:
        raise ValueError(f"VDDD read as {vddd}")
    if level >= HIT_HIGH * vddd:
        return True
    if level <= HIT_LOW * vddd:
        return False
    return None


def row_results(values, rows):
    """Registered decisions and margins in mV, row by row."""
    vddd = values["supply"]
    hits = [decision(values[f"hit{row}"], vddd) for row in range(1, rows + 1)]
    margins = [1e3 * (values[f"strobe{row}"] - values[f"release{row}"])
               for row in range(1, rows + 1)]
    return hits, margins


def summarize(charges, hits, margins):
    if not (len(charges) == len(hits) == len(margins)) or not charges:
        raise ValueError("charges, decisions and margins differ in length or are empty")
    expected = expected_hits(charges)
    wrong = [row for row, (want, got) in enumerate(zip(expected, hits), start=1) if want is not got]
    hit_rows = [row for row, want in enumerate(expected, start=1) if want]
    miss_rows = [row for row, want in enumerate(expected, start=1) if not want]
    if not hit_rows or not miss_rows:
        raise ValueError("the sequence needs rows with charge and rows without")
    smallest = min(hit_rows, key=lambda row: margins[row - 1])
    largest = max(miss_rows, key=lambda row: margins[row - 1])
    return {
        "rows_run": len(charges),
        "wrong_rows": wrong,
        "smallest_hit_margin_mv": margins[smallest - 1],
        "smallest_hit_margin_row": smallest,
        "largest_miss_margin_mv": margins[largest - 1],
        "largest_miss_margin_row": largest,
    }


def decision_text(hit):
    return {True: "hit", False: "none", None: "undefined"}[hit]


def report(charges, hits, margins, summary):
    lines = [
        f"rows_run = {summary['rows_run']}",
        f"wrong_decisions = {len(summary['wrong_rows'])}",
        f"smallest_hit_margin_mv = {summary['smallest_hit_margin_mv']:.4g}",
        f"smallest_hit_margin_row = {summary['smallest_hit_margin_row']}",
        f"largest_miss_margin_mv = {summary['largest_miss_margin_mv']:.4g}",
        f"largest_miss_margin_row = {summary['largest_miss_margin_row']}",
    ]
    for row in summary["wrong_rows"]:
        expected = decision_text(charges[row - 1] > 0)
        lines.append(f"wrong row {row}: {context(charges, row)}, registered "
                     f"{decision_text(hits[row - 1])} where {expected} was expected, "
                     f"margin {margins[row - 1]:.4g} mV")
    for row in (summary["smallest_hit_margin_row"], summary["largest_miss_margin_row"]):
        lines.append(f"row {row}: {context(charges, row)}, margin {margins[row - 1]:.4g} mV")
    return lines


# Run

def link_sequencer(folder, root=ROOT):
    """d_cosim opens the compiled sequencer relative to the working folder."""
    compiled = root / "build" / "rtl" / "sequencer.vvp"
    if not compiled.is_file():
        raise FileNotFoundError(f"{compiled} is missing; make sequencer builds it")
    link = folder / "sequencer.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(compiled)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"rows: environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        charges = pattern()
        link_sequencer(folder)
        deck = folder / "rows.sp"
        deck.write_text(deck_text(charges, header, netlist))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True)
        (folder / "rows.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed on rows.sp (exit {result.returncode})")
        values = read_measures(result.stdout, list(measure_times(len(charges))))
        hits, margins = row_results(values, len(charges))
        summary = summarize(charges, hits, margins)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"rows: {error}", file=sys.stderr)
        return 1

    print("\n".join(report(charges, hits, margins, summary)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
