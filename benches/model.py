#!/usr/bin/env python3
"""Real-number channel model at one corner: block figures, transistor threshold, S-curves."""

import csv
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FRONTEND_DECK = ROOT / "benches" / "frontend.sp"
CHANNEL = ROOT / "spice" / "channel.sp"
MODEL = ROOT / "model" / "pophit_channel.sv"
TESTBENCH = ROOT / "tb" / "model_scurve_tb.sv"

ELECTRON = 1.602177e-19

# Row timing
AZ_RELEASE = 40e-9
STROBE = 90e-9
WINDOW = STROBE - AZ_RELEASE

# .noise band; the upper end is far above the preamplifier's and the clamp's poles
NOISE_F_LOW = 1.0
NOISE_F_HIGH = 100e9

# Charge put on IN just after the restore opens, for the restore's residue
RESTORE_PROBE_E = 100

# Transistor bisection, 0.7 e- after nine halvings, in the row after the quiet ones
BRACKET_E = (0.0, 360.0)
BISECTION_STEPS = 9
QUIET_ROWS = 2

# Replay bisection of the discriminator, in shares of the front end's 360 e- hit, 0.7 e-
# after nine halvings. A 0.1 ns grid moves the trip by under 0.3 e- and takes four times as long.
REPLAY_STEPS = 9
REPLAY_STEP_S = 0.5e-9

# Model runs
SEED = 1
SCURVE_POINTS = 33
SCURVE_ROWS = 1000
SCURVE_SPAN_SIGMA = 4.0
COUNT_PROBABILITIES = (1e-2, 2e-3)
COUNT_EXPECTED_HITS = 100
COUNT_SIGMAS = 4.0
TABLE_VTH = (0.02, 0.04, 0.06, 0.08, 0.10, 0.12, 0.14, 0.16, 0.18)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICE_FAILURE = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted|"
                           r"no such vector|singular matrix", re.IGNORECASE)
POINT = re.compile(r"^point charge_e=(\S+) vth=(\S+) rows=(\d+) hits=(\d+) unknown=(\d+)$")
DONE = re.compile(r"^done points=(\d+)$")


def load_noise_bench():
    spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise_bench = load_noise_bench()


class BenchError(Exception):
    pass


# Parsing

def read_figures(text, names, positive=()):
    """Values of the named 'name = number' lines, each printed once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found and found[name] != match.group(2):
                raise BenchError(f"{name} printed twice with different values")
            found[name] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{name} missing from the simulation output")
        try:
            value = float(found[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {value}")
        if name in positive and value <= 0:
            raise BenchError(f"{name} must be positive: {value}")
        values[name] = value
    return values


def spice_failures(text):
    """Lines of an ngspice log that report a failed analysis or a script error."""
    return [line.strip() for line in text.splitlines()
            if SPICE_FAILURE.search(line) and not FIGURE.match(line)]


def read_table(path, columns):
    """Numeric columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]
                         if line.strip()])
    except ValueError:
        raise BenchError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} is not {columns} finite columns")
    return data


def read_noise_totals(text):
    """Every integrated noise contribution printed in a .noise run's summary plot."""
    totals = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                totals[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
    if "onoise_total" not in totals:
        raise BenchError("no integrated output noise in the .noise run")
    bad = [name for name, value in totals.items() if not math.isfinite(value) or value < 0]
    if bad:
        raise BenchError(f"negative or undefined noise contribution: {', '.join(bad[:5])}")
    return totals


def read_points(text, points, rows):
    """(charge, hit fraction) of every point a model run printed; all must be there and known."""
    result = []
    done = None
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if match:
            charge, _, counted, hits, unknown = match.groups()
            if int(counted) != rows:
                raise BenchError(f"a point ran {counted} rows, not {rows}")
            if int(unknown):
                raise BenchError(f"{unknown} unknown decisions at {charge} e-")
            result.append((float(charge), int(hits) / rows))
        elif DONE.match(line.strip()):
            done = int(DONE.match(line.strip()).group(1))
    if done != points or len(result) != points:
        raise BenchError(f"the model run printed {len(result)} of {points} points")
    return result


# Arithmetic

def trapezoid(y, x):
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def cds_noise(freqs, density, window):
    """rms of v(t + window) - v(t) from a one-sided density in V/sqrt(Hz).

    The weight 4 sin^2(pi f T) is resolved on a fine grid up to 100/T, and
    replaced by its mean of 2 above, where the density is read log-log
    between its points.
    """
    freqs = np.asarray(freqs, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(freqs) < 2 or np.any(np.diff(freqs) <= 0):
        raise BenchError("noise frequencies must rise")
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise BenchError("noise density must be positive and finite")

    def power_at(grid):
        return np.exp(np.interp(np.log(grid), np.log(freqs), np.log(power)))

    low, high = freqs[0], freqs[-1]
    edge = min(high, 100 / window)
    grid = np.union1d(np.geomspace(low, edge, 4000), np.arange(low, edge, 1 / (40 * window)))
    total = trapezoid(power_at(grid) * 4 * np.sin(np.pi * grid * window) ** 2, grid)
    if high > edge:
        upper = np.union1d([edge], freqs[freqs > edge])
        total += 2 * trapezoid(power_at(upper), upper)
    return math.sqrt(total)


def band_noise(freqs, density, low):
    """rms of a density in V/sqrt(Hz) from low up."""
    freqs = np.asarray(freqs, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    keep = freqs >= low
    if keep.sum() < 2 or not np.all(np.isfinite(power)) or np.any(power < 0):
        raise BenchError("noise density unusable")
    return math.sqrt(trapezoid(power[keep], freqs[keep]))


def crossing(points, level=0.5):
    """Charge where a rising hit fraction first reaches level, by linear interpolation."""
    points = sorted(points)
    for (q0, p0), (q1, p1) in zip(points, points[1:]):
        if p0 < level <= p1:
            return q0 + (level - p0) * (q1 - q0) / (p1 - p0)
    raise BenchError(f"the S-curve does not rise through {level:.0%}")


def fake_hit(margin_mv, sigma_mv):
    """Probability that Gaussian noise of sigma_mv lifts a row margin_mv below the trip over it."""
    if sigma_mv <= 0:
        raise BenchError("noise must be positive")
    return 0.5 * math.erfc(margin_mv / (math.sqrt(2) * sigma_mv))


def margin_for(probability, sigma_mv):
    """Inverse of fake_hit, by bisection."""
    low, high = -40 * sigma_mv, 40 * sigma_mv
    for _ in range(200):
        middle = 0.5 * (low + high)
        if fake_hit(middle, sigma_mv) > probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def error_pct(model_e, transistor_e):
    if transistor_e <= 0:
        raise BenchError("the transistor threshold must be positive")
    return 100 * (model_e - transistor_e) / transistor_e


def counts_agree(hits, rows, probability, sigmas=COUNT_SIGMAS):
    expected = rows * probability
    return abs(hits - expected) <= sigmas * math.sqrt(expected * (1 - probability)) + 1


# Simulation

def run_spice(folder, name, text):
    """One ngspice run of a deck written into folder; its output, or BenchError."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=1200)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out on {deck.name}") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode})")
    failures = spice_failures(output)
    if failures:
        raise BenchError(f"ngspice reported on {deck.name}: {failures[0]}")
    return output


def pwl(times, values):
    """PWL source text, five points a line."""
    pairs = [f"{t * 1e9:.4f}n {v}" for t, v in zip(times, values)]
    lines = [" ".join(pairs[i:i + 5]) for i in range(0, len(pairs), 5)]
    return "pwl(" + "\n+ ".join(lines) + ")"


# Front end

def frontend_deck(source, header, netlist, nodes_file):
    """The frontend bench with the project's cells from signoff, and NC and NR written out."""
    lines = source.splitlines()
    kept = [line for line in lines if not re.match(r"^\.include\s+spice/", line, re.IGNORECASE)]
    if len(kept) == len(lines):
        raise BenchError("the frontend deck includes no cells from spice/")
    saves = [i for i, line in enumerate(kept) if re.match(r"^save\s", line)]
    trans = [i for i, line in enumerate(kept) if re.match(r"^tran\s", line)]
    if len(saves) != 1 or len(trans) != 1:
        raise BenchError("the frontend deck must have one save and one tran line")
    kept[saves[0]] += " v(nr)"
    kept[trans[0]] += ("\nset wr_singlescale\nset wr_vecnames\n"
                       f"wrdata {nodes_file} v(nc) v(nr)")
    return "\n".join([kept[0], f".include {header}", f".include {netlist}"] + kept[1:]) + "\n"


# VTH is the last level of the frontend deck's Vvth source
VTH_PATTERN = r"^Vvth\s.*\s(\S+)\)\s*$"


def deck_parameter(source, pattern, what):
    match = re.search(pattern, source, re.MULTILINE)
    if not match:
        raise BenchError(f"{what} not found in the frontend deck")
    return noise_bench.spice_number(match.group(1))


def frontend(folder, header, netlist):
    source = FRONTEND_DECK.read_text()
    row_start = deck_parameter(source, r"\btrow\s*=\s*(\S+)", "trow")
    vth = deck_parameter(source, VTH_PATTERN, "VTH")
    hit_e = deck_parameter(source, r"\bqhit\s*=\s*(\S+)", "qhit") / ELECTRON
    text = frontend_deck(source, header, netlist, "frontend_nodes.txt")
    figures = read_figures(run_spice(folder, "frontend", text),
                           ("gain_uv_per_e", "threshold_step_mv", "threshold_step_input_mv",
                            "drift_mv", "drift_input_mv"),
                           positive=("gain_uv_per_e", "threshold_step_mv",
                                     "threshold_step_input_mv"))
    nodes = read_table(folder / "frontend_nodes.txt", 3)
    return figures, vth, hit_e, row_start, nodes


# Discriminator on the front end's own NC and NR

REPLAY_DECK = """\
PopHit discriminator and latch on the front end's NC and NR, row 2 plus a share of row 3's charge

.include {header}
.include {netlist}

.param share = 0
.options method=gear reltol=1e-4

Vvdd vdd 0 {{vdd}}
Ibias 0 ibias 1u
Ven en_s 0 {{vdd}}
Venb enb_s 0 0
Vaz az_s 0 pwl(0 {{vdd}} 40n {{vdd}} 40.15n 0)
Vazb azb_s 0 pwl(0 0 40n 0 40.15n {{vdd}})
Veq eq_s 0 pwl(0 {{vdd}} 10n {{vdd}} 10.15n 0)
Vst st_s 0 pwl(0 0 90n 0 90.15n {{vdd}})
Vstb stb_s 0 pwl(0 {{vdd}} 90n {{vdd}} 90.15n 0)
Ren en_s en 2k
Renb enb_s enb 2k
Raz az_s az 2k
Razb azb_s azb 2k
Req eq_s eq 2k
Rst st_s st 2k
Rstb stb_s stb 2k

* NC and NR as recorded, through 2 kohm
Vnc_row nc_row 0 {nc_row}
Vnc_charge nc_s nc_row {nc_charge}
Vnr_row nr_row 0 {nr_row}
Vnr_charge nr_s nr_row {nr_charge}
Rnc nc_s nc 2k
Rnr nr_s nr 2k

xbias vdd 0 ibias en enb vref vbn vbp vbpc vfb vbpl vbpo pophit_bias
xdisc vdd 0 nc nr o2p o2n az azb vbn vbp en enb eq pophit_disc_core
xlatch vdd 0 o2p o2n st stb dec enb pophit_latch
C_dec dec 0 2f
.ic v(dec)=0

.control
set num_threads=1
save v(dec)
set low = 0
set high = 1
repeat {steps}
  let middle_share = 0.5 * ($low + $high)
  set middle = "$&middle_share"
  alterparam share = $middle
  reset
  tran 0.2n 99n
  meas tran decided find v(dec) at=98n
  echo "replay: share $middle gives DEC $&decided V"
  if decided gt {half}
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
echo "replay_low = $low"
echo "replay_high = $high"
.endc
.end
"""


def replay_sources(nodes, row_start):
    """PWL text of NC and NR in row 2 and of row 3's change against it."""
    times = np.arange(0, 99.5e-9, REPLAY_STEP_S)
    time = nodes[:, 0]
    if time[-1] < row_start + 200e-9 + times[-1]:
        raise BenchError("the frontend run ends before its third row")
    texts = {}
    for index, node in ((1, "nc"), (2, "nr")):
        row = np.interp(row_start + 100e-9 + times, time, nodes[:, index])
        charged = np.interp(row_start + 200e-9 + times, time, nodes[:, index])
        texts[f"{node}_row"] = pwl(times, [f"{v:.7g}" for v in row])
        texts[f"{node}_charge"] = pwl(times, [f"{{share*{d:.6e}}}" for d in charged - row])
    return texts


def replay_trip(folder, header, netlist, nodes, row_start, vdd):
    text = REPLAY_DECK.format(header=header, netlist=netlist, steps=REPLAY_STEPS, half=vdd / 2,
                              **replay_sources(nodes, row_start))
    output = run_spice(folder, "replay", text)
    values = read_figures(output, ("replay_low", "replay_high"))
    if values["replay_low"] <= 0 or values["replay_high"] >= 1:
        raise BenchError("the discriminator's trip lies outside the front end's 0 to 360 e-")
    return 0.5 * (values["replay_low"] + values["replay_high"])


# Preamplifier noise

NOISE_DECK = """\
PopHit preamplifier noise: IN in the restore state, NC - NR in the hold state

.include {header}
.include {netlist}

.param restore_on = 1
.param in_level = 0.47
.param probe = 0

Vvdd vdd 0 {{vdd}}
Ibias 0 ibias 1u
Vvth vth_s 0 {vth}
Rvth vth_s vth 5k

* static phases through 2 kohm: restore (k = 0, NC and NR clamped) or hold with
* the threshold applied (k = 5 to 8)
* az stays on, as in the loops bench: with it open the core's floating stage-2
* inputs have no operating point, and NC only sees stage 1's gates either way.
Ven en_s 0 {{vdd}}
Venb enb_s 0 0
Vpre pre_s 0 0
Vpreb preb_s 0 {{vdd}}
Vrst rst_s 0 {{vdd*restore_on}}
Vrstb rstb_s 0 {{vdd*(1-restore_on)}}
Vwake wake_s 0 0
Vwakeb wakeb_s 0 {{vdd}}
Vcl cl_s 0 {{vdd*restore_on}}
Vclb clb_s 0 {{vdd*(1-restore_on)}}
Vaz az_s 0 {{vdd}}
Vazb azb_s 0 0
Vthr thr_s 0 {{vdd*(1-restore_on)}}
Vthrb thrb_s 0 {{vdd*restore_on}}
Ren en_s en 2k
Renb enb_s enb 2k
Rpre pre_s pre 2k
Rpreb preb_s preb 2k
Rrst rst_s rst 2k
Rrstb rstb_s rstb 2k
Rwake wake_s wake 2k
Rwakeb wakeb_s wakeb 2k
Rcl cl_s clamp 2k
Rclb clb_s clampb 2k
Raz az_s az 2k
Razb azb_s azb 2k
Rthr thr_s thr 2k
Rthrb thrb_s thrb 2k

* sensor, its far plate driven as the .noise input
Cdiode in sensor 4f
Vsensor sensor 0 dc 0 ac {{1-probe}}
Ileak in 0 {{ileak}}
Iprobe 0 in dc 0 ac {{probe}}

xbias vdd 0 ibias en enb vref vbn vbp vbpc vfb vbpl vbpo pophit_bias
xpre vdd 0 in out pre preb en enb vbn vbp vbpc vfb vbpl vbpo out rst rstb wake wakeb pophit_preamp
xclamp 0 out nc nr vth vref clamp clampb thr thrb pophit_clamp
xdisc vdd 0 nc nr o2p o2n az azb vbn vbp en enb rst pophit_disc_core

* IN's holder. In a row IN keeps the level it had at the end of restore, but as a
* DC state hold has no such memory: at ss_cold the junction current leaving IN
* exceeds the femtoamperes of the feedback PMOS at Vsg = 0, and a 1 Tohm holder let
* IN sag until OUT sat on its clamp. In hold the inductor ties IN to its restore
* level at DC only. At 1e12 H it is above 6 Tohm from 1 Hz up, and hundreds of times
* IN's own impedance wherever the window's weight exceeds 1e-10. In restore the
* 1 Tohm in series leaves IN to the feedback PMOS.
Lhold in in_series 1e12
Rhold in_series in_hold {{1t*restore_on + 1*(1-restore_on)}}
Vhold in_hold 0 {{in_level}}

* NC and NR get 100 Mohm to VREF, because at ff_hot the operating point has about
* 50 pA of gate current from each clamp dummy (gate at VDD), which 1 Gohm turned
* into 53 mV. Their pole near 15 kHz lies where the window's weight is 2e-5, and
* their own noise over the window is about 20 uV.
Rhold_nc nc vref 100meg
Rhold_nr nr vref 100meg

.options gmin=1e-15 itl1=2000 srcsteps=50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* restore state: IN's and OUT's level, IN's noise and its capacitance
op
let in_restore = v(in)
set restore_level = "$&in_restore"
echo "in_restore_v = $restore_level"
let out_restore = v(out)
echo "out_restore_v = $&out_restore"
set out_restore_level = "$&out_restore"
noise v(in) vsensor dec 20 {f_low} {f_high} 1
setplot noise2
print all
setplot noise1
wrdata restore_in.txt onoise_spectrum
destroy all
alterparam probe = 1
reset
ac lin 1 {f_cap} {f_cap}
let cap_in = imag(1/v(in))/(2*pi*frequency)
echo "cap_in_f = $&cap_in"
destroy all

* hold state, from IN's restore level
alterparam probe = 0
alterparam restore_on = 0
alterparam in_level = $restore_level
reset
op
let out_hold = v(out)
let out_error = 1e3*(v(out) - $out_restore_level)
echo "out_hold_v = $&out_hold"
echo "out_hold_error_mv = $&out_error"
let nc_level = v(nc) - v(vref)
echo "nc_hold_offset_v = $&nc_level"
noise v(nc,nr) vsensor dec 20 {f_low} {f_high} 1
setplot noise2
print all
setplot noise1
wrdata hold_input.txt onoise_spectrum
* every device's spectrum, for the noise breakdown
wrdata hold_devices.txt all
.endc
.end
"""

# Frequency for IN's capacitance, far above the restore loop's bandwidth and below the
# devices' own gate-resistance poles
CAP_FREQUENCY = 10e9

# OUT's largest distance in hold from its restore level
HOLD_ERROR_MV = 5.0


def preamp_noise(folder, header, netlist, vth):
    text = NOISE_DECK.format(header=header, netlist=netlist, vth=vth, f_low=NOISE_F_LOW,
                             f_high=NOISE_F_HIGH, f_cap=CAP_FREQUENCY)
    output = run_spice(folder, "preamp_noise", text)
    values = read_figures(output, ("in_restore_v", "cap_in_f", "nc_hold_offset_v",
                                   "out_restore_v", "out_hold_v", "out_hold_error_mv"),
                          positive=("in_restore_v", "cap_in_f"))
    if abs(values["nc_hold_offset_v"]) > 0.01:
        raise BenchError(f"NC sits {values['nc_hold_offset_v']:.3g} V from VREF in hold")
    # one summary plot for each state, each with every contribution
    summaries = output.split("onoise_total =")
    if len(summaries) != 3:
        raise BenchError("the noise deck did not print both summaries")
    read_noise_totals(output)
    restore = read_table(folder / "restore_in.txt", 2)
    hold = read_table(folder / "hold_input.txt", 2)
    return {
        "window": cds_noise(hold[:, 0], hold[:, 1], WINDOW),
        # Noise slower than the row is common to the restore and the rest of the row
        # and leaves no charge behind, so the sampled part starts at 1 MHz.
        "restore_in": band_noise(restore[:, 0], restore[:, 1], noise_bench.F_LOW),
        "cap_in": values["cap_in_f"],
        "out_restore": values["out_restore_v"],
        "out_hold_error_mv": values["out_hold_error_mv"],
    }


def check_hold_point(error_mv):
    """OUT in hold must rest within HOLD_ERROR_MV of its restore level."""
    if not math.isfinite(error_mv) or abs(error_mv) > HOLD_ERROR_MV:
        raise BenchError(f"OUT in hold sits {error_mv:.4g} mV from its restore level "
                         f"(at most {HOLD_ERROR_MV:g} mV)")


# Transistor channel

CHANNEL_DECK = """\
PopHit channel: 50% threshold in electrons and the restore's residue over the window

.include {header}
.include {netlist}
.include {channel}

.options reltol=1e-4 method=gear

.param vth_v = {vth}
.param q_e = {electron}
.param t_edge = 150p
.param electrons = 0
.param restore_e = 0

* Rows of 100 ns from the operating point of the restore, clamp and auto-zero phase
V_vdd vdd 0 {{vdd}}
V_vddd vddd 0 {{vddd}}

* Phases at the sequencer's levels, through a standard cell's output resistance
* Restore runs from 95 ns of each row to 10 ns of the next.
V_en en_src 0 {{vddd}}
V_pre pre_src 0 0
V_restore restore_src 0 pulse({{vddd}} 0 10n {{t_edge}} {{t_edge}} {{85n - t_edge}} 100n)
V_hold hold_src 0 pulse(0 {{vddd}} 20n {{t_edge}} {{t_edge}} {{80n - t_edge}} 100n)
V_clamp clamp_src 0 pulse({{vddd}} 0 20n {{t_edge}} {{t_edge}} {{80n - t_edge}} 100n)
V_az az_src 0 pulse({{vddd}} 0 40n {{t_edge}} {{t_edge}} {{60n - t_edge}} 100n)
V_thr thr_src 0 pulse(0 {{vddd}} 50n {{t_edge}} {{t_edge}} {{50n - t_edge}} 100n)
V_strobe strobe_src 0 pulse(0 {{vddd}} 90n {{t_edge}} {{t_edge}} {{10n - t_edge}} 100n)
R_en en_src en_d 3k
R_pre pre_src pre_d 3k
R_restore restore_src restore_d 3k
R_hold hold_src hold_d 3k
R_clamp clamp_src clamp_d 3k
R_az az_src az_d 3k
R_thr thr_src thr_d 3k
R_strobe strobe_src strobe_d 3k

I_bias vdd ibias 1u
V_vth vth_src 0 {{vth_v}}
R_vth vth_src vth 10k

* Sensor: the hit from 55 to 60 ns into the row after the quiet ones, and the
* restore probe from 11 to 12 ns into the second row
C_diode in 0 4f
I_leak in 0 {{ileak}}
.param i_charge = {{electrons * q_e / 5n}}
I_charge in 0 pwl(0 0 {at[55]} 0 {at[55.1]} {{i_charge}} {at[60]} {{i_charge}} {at[60.1]} 0)
.param i_restore = {{restore_e * q_e / 1n}}
I_restore in 0 pwl(0 0 {probe_at[11]} 0 {probe_at[11.1]} {{i_restore}} {probe_at[12]} {{i_restore}}
+ {probe_at[12.1]} 0)

xdut vdd 0 in ibias vth en_d pre_d restore_d hold_d clamp_d az_d thr_d strobe_d dec pophit_channel
C_dec dec 0 2f

.control
set num_threads=1
save v(dec) v(xdut.nc) v(xdut.nr) v(vddd)

* The first row after the operating point is not a row like the others: the restore
* opens from its DC level, and the preamplifier is still settling from it through the
* auto-zero. At tt this raised the threshold in that row by about 10%. The rows after
* it come within 1% of the eighth row's threshold from the third row on, so the hit
* goes into the third row, after two quiet rows that must decide 0. The probe's
* response is a difference of two runs, and the second row serves for it.

* NC - NR over the window without and with the restore probe
foreach probe 0 {restore_probe}
  alterparam restore_e = $probe
  reset
  tran 0.2n {probe_at[92]}
  let input = v(xdut.nc) - v(xdut.nr)
  meas tran nc_open find input at={probe_at[40.5]}
  meas tran nc_strobe find input at={probe_at[89.5]}
  let window_mv = 1e3 * (nc_strobe - nc_open)
  echo "window_$probe = $&window_mv"
  destroy all
end
alterparam restore_e = 0

* 50% threshold by bisection of the charge
set low = {low}
set high = {high}
set quiet_hits = 0
repeat {steps}
  let middle_e = 0.5 * ($low + $high)
  set middle = "$&middle_e"
  alterparam electrons = $middle
  reset
  tran 0.2n {at[98]}
  let half = 0.5 * v(vddd)[0]
{quiet_measures}
  meas tran decided find v(dec) at={at[98]}
  echo "bisection: $middle e- gives DEC $&decided V"
  if decided gt half
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
echo "quiet_row_hits = $quiet_hits"
echo "bisection_low = $low"
echo "bisection_high = $high"
.endc
.end
"""


class RowTimes:
    """Times in the bisected row as deck text: RowTimes(200)[55] is '255n'."""

    def __init__(self, start_ns):
        self.start_ns = start_ns

    def __getitem__(self, offset_ns):
        return f"{self.start_ns + float(offset_ns):g}n"


def channel(folder, header, netlist, vth):
    quiet = "\n".join(f"  meas tran quiet find v(dec) at={row * 100 + 98}n\n"
                      "  let quiet_now = $quiet_hits + (quiet gt half)\n"
                      '  set quiet_hits = "$&quiet_now"' for row in range(QUIET_ROWS))
    text = CHANNEL_DECK.format(header=header, netlist=netlist, channel=CHANNEL, vth=vth,
                               electron=ELECTRON, restore_probe=RESTORE_PROBE_E,
                               at=RowTimes(QUIET_ROWS * 100), probe_at=RowTimes(100),
                               quiet_measures=quiet,
                               low=BRACKET_E[0], high=BRACKET_E[1], steps=BISECTION_STEPS)
    output = run_spice(folder, "channel", text)
    names = ("window_0", f"window_{RESTORE_PROBE_E}", "quiet_row_hits", "bisection_low",
             "bisection_high")
    values = read_figures(output, names)
    if values["quiet_row_hits"] != 0:
        raise BenchError("a quiet row before the bisected one gave a hit")
    low, high = values["bisection_low"], values["bisection_high"]
    if low <= BRACKET_E[0] or high >= BRACKET_E[1]:
        raise BenchError(f"the transistor threshold sits at an end of {BRACKET_E[0]:g} to "
                         f"{BRACKET_E[1]:g} e-")
    residue = (values[f"window_{RESTORE_PROBE_E}"] - values["window_0"]) / RESTORE_PROBE_E
    return 0.5 * (low + high), residue


# Model in Icarus

def compile_model(folder):
    binary = folder / "model_scurve.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), str(MODEL)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, args, charge_first, charge_step, points, rows, vth):
    command = ["vvp", "-n", str(binary), *args, f"+charge_first_e={charge_first:.6g}",
               f"+charge_step_e={charge_step:.6g}", f"+points={points}", f"+rows={rows}",
               f"+vth={vth:.6g}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model run failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_points(result.stdout, points, rows)


def model_args(parameters):
    return [f"+{name}={value:.6g}" if isinstance(value, float) else f"+{name}={value}"
            for name, value in parameters.items()]


# Bench

def environment():
    try:
        return {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "kelvin": float(os.environ["SIGNOFF_TEMP"]) + 273.15,
        }
    except (KeyError, ValueError) as error:
        raise BenchError(f"environment incomplete: {error}") from None


def measure(env, figures):
    """Every block figure and the transistor threshold, added to figures as they come."""
    folder, header, netlist = env["folder"], env["header"], env["netlist"]

    # Front end and the discriminator's trip, all on NC - NR
    front, vth, hit_e, row_start, nodes = frontend(folder, header, netlist)
    gain = front["gain_uv_per_e"]
    step = front["threshold_step_input_mv"]
    figures.update(gain_uv_per_e=gain, threshold_step_mv=front["threshold_step_mv"],
                   threshold_step_input_mv=step, vth_v=vth, threshold_mv_per_v=step / vth,
                   drift_mv=front["drift_mv"], drift_input_mv=front["drift_input_mv"])
    share = replay_trip(folder, header, netlist, nodes, row_start, env["vdd"])
    threshold_blocks_e = hit_e * share
    # The offset is the frontend's zero-charge drift on NC - NR plus the discriminator's
    # trip offset, which is what the discriminator and latch need beyond the front
    # end's figures when they run on the frontend's own NC and NR waveforms. Most of
    # it is stage 1's output, which is still settling at the strobe.
    offset = step - gain * 1e-3 * threshold_blocks_e
    figures.update(threshold_blocks_e=threshold_blocks_e,
                   trip_offset_mv=offset - front["drift_input_mv"], offset_mv=offset)

    # Noise on NC - NR, from the hold state's operating point
    disc = noise_bench.measure(folder, header, netlist, env["vdd"], env["kelvin"])
    figures["noise_disc_mv"] = disc["total"] * 1e3
    preamp = preamp_noise(folder, header, netlist, vth)
    figures.update(out_restore_v=preamp["out_restore"],
                   out_hold_error_mv=preamp["out_hold_error_mv"])
    check_hold_point(preamp["out_hold_error_mv"])
    figures["noise_preamp_mv"] = preamp["window"] * 1e3
    figures["enc_e"] = figures["noise_preamp_mv"] / (gain * 1e-3)
    # The restore leaves its noise on IN as a charge (IN's rms voltage in restore times
    # IN's capacitance), and the probe gives the share of such a charge that still
    # moves NC - NR over the window.
    threshold_transistor_e, residue_mv_per_e = channel(folder, header, netlist, vth)
    restore_charge_e = preamp["cap_in"] * preamp["restore_in"] / ELECTRON
    figures.update(restore_noise_in_mv=preamp["restore_in"] * 1e3,
                   cap_in_ff=preamp["cap_in"] * 1e15, restore_charge_e=restore_charge_e,
                   restore_residue_uv_per_e=residue_mv_per_e * 1e3,
                   noise_reset_mv=abs(residue_mv_per_e) * restore_charge_e)
    figures["noise_input_mv"] = noise_bench.combine(
        [figures[name] for name in ("noise_disc_mv", "noise_preamp_mv", "noise_reset_mv")])
    figures["enc_total_e"] = enc_total(figures["noise_input_mv"], gain)

    # Transistor threshold
    figures["threshold_transistor_e"] = threshold_transistor_e


def enc_total(noise_mv, gain_uv_per_e):
    """Equivalent noise charge in electrons of a noise in mV rms at a gain in uV/e-."""
    if gain_uv_per_e <= 0 or noise_mv < 0 or not math.isfinite(noise_mv):
        raise BenchError(f"no equivalent charge for {noise_mv} mV at {gain_uv_per_e} uV/e-")
    return noise_mv / (gain_uv_per_e * 1e-3)


def model_parameters(figures):
    return {"gain_uv_per_e": figures["gain_uv_per_e"],
            "threshold_mv_per_v": figures["threshold_mv_per_v"],
            "offset_mv": figures["offset_mv"],
            "noise_mv": figures["noise_input_mv"],
            "seed": SEED}


def run_models(folder, figures):
    parameters = model_parameters(figures)
    args = model_args(parameters)
    (folder / "model.args").write_text("\n".join(args) + "\n")
    binary = compile_model(folder)
    gain = parameters["gain_uv_per_e"] * 1e-3
    ratio = parameters["threshold_mv_per_v"]
    offset = parameters["offset_mv"]
    sigma = parameters["noise_mv"]
    vth = figures["vth_v"]

    # S-curve around the model's own 50% point
    centre = (ratio * vth - offset) / gain
    span = SCURVE_SPAN_SIGMA * sigma / gain
    charge_step = 2 * span / (SCURVE_POINTS - 1)
    scurve = run_model(binary, args, centre - span, charge_step, SCURVE_POINTS, SCURVE_ROWS, vth)
    threshold_model_e = crossing(scurve)
    signed = error_pct(threshold_model_e, figures["threshold_transistor_e"])

    # Fake hits: counted where they are frequent enough to count, computed everywhere
    table = [{"vth_v": v, "margin_mv": ratio * v - offset,
              "computed": fake_hit(ratio * v - offset, sigma), "counted": "", "rows": ""}
             for v in sorted(set(TABLE_VTH) | {vth})]
    checks = []
    for probability in COUNT_PROBABILITIES:
        # Where the offset alone keeps fake hits rare, this VTH lies below 0 V, which
        # the model's linear threshold handles like any other value.
        count_vth = (margin_for(probability, sigma) + offset) / ratio
        rows = int(round(COUNT_EXPECTED_HITS / probability))
        computed = fake_hit(ratio * count_vth - offset, sigma)
        ((_, fraction),) = run_model(binary, args, 0.0, 0.0, 1, rows, count_vth)
        hits = int(round(fraction * rows))
        table.append({"vth_v": count_vth, "margin_mv": ratio * count_vth - offset,
                      "computed": computed, "counted": fraction, "rows": rows})
        checks.append((count_vth, hits, rows, computed))
    table.sort(key=lambda row: row["vth_v"])
    binding = fake_hit(ratio * vth - offset, sigma)

    return parameters, scurve, threshold_model_e, signed, table, checks, binding


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    figures = {}
    try:
        env = environment()
        measure(env, figures)
        parameters, scurve, threshold_model_e, signed, table, checks, binding = run_models(
            env["folder"], figures)
    except (BenchError, RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        if figures:
            print("model: measured before it: " + ", ".join(
                f"{name} {value:.5g}" for name, value in figures.items()), file=sys.stderr)
        return 1

    folder = env["folder"]
    write_csv(folder / "model_scurve.csv", ("charge_e", "hit_fraction"),
              [(f"{q:.4f}", f"{p:.4f}") for q, p in scurve])
    write_csv(folder / "model_fake_hit.csv",
              ("vth_v", "margin_mv", "computed_probability", "counted_probability", "rows"),
              [(f"{row['vth_v']:.5f}", f"{row['margin_mv']:.4f}", f"{row['computed']:.4g}",
                row["counted"] if row["counted"] == "" else f"{row['counted']:.4g}", row["rows"])
               for row in table])

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"threshold_model_e = {threshold_model_e:.5g}")
    print(f"threshold_error_pct = {abs(signed):.4g}")
    print(f"threshold_error_signed_pct = {signed:.4g}")

    failed = False
    for number, (count_vth, hits, rows, computed) in enumerate(checks, 1):
        print(f"fake_hit_check{number}_vth_mv = {count_vth * 1e3:.4g}")
        print(f"fake_hit_check{number}_counted = {hits / rows:.4g}")
        print(f"fake_hit_check{number}_computed = {computed:.4g}")
        if not counts_agree(hits, rows, computed):
            print(f"model: {hits} fake hits in {rows} rows at VTH = {count_vth:.4g} V, "
                  f"{rows * computed:.1f} expected", file=sys.stderr)
            failed = True
    for row in table:
        if row["rows"] == "":
            print(f"fake_hit_vth_{round(row['vth_v'] * 1e3)}mv = {row['computed']:.4g}")
    print(f"fake_hit_probability = {binding:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
