#!/usr/bin/env python3
"""Input-referred noise of the discriminator from .noise in its compare and auto-zero states."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23

# Noise below about 1 MHz is removed by the auto-zero 50 ns before the strobe,
# so the integration starts there.
F_LOW = 1e6
F_HIGH = 10e9

# cap_cmim, kit process specification section 2.12
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18

# The clamp's node capacitance at NC and NR, which sets its kT/C. The clamp
# is outside this netlist, so its design value is used.
CLAMP_CAP = 107e-15

# StrongARM integration estimate, v^2 = 4 kT gamma / (gm/ID x C x V), with
# conservative values: the latch can't be run through .noise.
LATCH_GAMMA = 1.0
LATCH_GM_ID = 5.0
LATCH_CAP = 2e-15
LATCH_SWING = 0.3

SUPPLIES = """\
Vvdd vdd 0 {vdd}
Ibn 0 vbn 1u
XMbn vbn vbn 0 0 sg13_lv_nmos w=2u l=2u
XCbn vbn 0 cap_cmim w=4u l=4u
XMbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u
XCbp vdd vbp cap_cmim w=6u l=6u
Ibp vbp 0 1u
Ven en 0 {vdd}
Venb enb 0 0
Vst st 0 0
Vstb stb 0 {vdd}
"""

FIXTURE = SUPPLIES + """\
Vinp inp 0 dc 0.35 ac 1
Vinn inn 0 dc 0.35
xdut vdd 0 inp inn o2p o2n az azb vbn vbp en enb 0 pophit_disc_core
xlatch vdd 0 o2p o2n st stb dec enb pophit_latch
"""

# Compare state: az off. The switches' leakage alone would park the floating
# I2 nodes far from their auto-zeroed point, so 1 Gohm holders in the az
# sense keep them there. Their pole is near 3 kHz, far below the band.
COMPARE_DECK = """\
discriminator noise, compare state
.include {header}
.include {netlist}
{fixture}
Vaz az 0 0
Vazb azb 0 {vdd}
Rhold_p xdut.i2p o2n 1g
Rhold_n xdut.i2n o2p 1g
.control
set num_threads=1
op
ac lin 1 {f_low} {f_low}
let a1 = mag(v(xdut.o1p) - v(xdut.o1n))
let atot = mag(v(o2p) - v(o2n))
echo "a1 = $&a1"
echo "atot = $&atot"
noise v(o2p,o2n) vinp dec 20 {f_low} {f_high}
setplot noise2
let out_rms = onoise_total
echo "out_rms = $&out_rms"
.endc
.end
"""

# Auto-zero state: the differential voltage across the C1 pair is what the
# az release freezes, so it is the .noise output here.
AUTOZERO_DECK = """\
discriminator noise, auto-zero state
.include {header}
.include {netlist}
{fixture}
Vaz az 0 {vdd}
Vazb azb 0 0
Eprobe_p cp 0 xdut.o1p xdut.i2p 1
Eprobe_n cn 0 xdut.o1n xdut.i2n 1
.control
set num_threads=1
op
noise v(cp,cn) vinp dec 20 {f_low} {f_high}
setplot noise2
let c1_rms = onoise_total
echo "c1_rms = $&c1_rms"
.endc
.end
"""

# Clamp release: a step on the inputs at 20 ns, during az, against the same
# step at 50 ns. Stage 1 has not fully settled at the az release, so part of
# the clamp's kT/C reaches the latch. Two cores, one for each step.
RELEASE_DECK = """\
discriminator noise, share of the clamp release that passes auto-zero
.include {header}
.include {netlist}
{supplies}
Vaz az_s 0 pwl(0 {vdd} 40n {vdd} 40.15n 0)
Vazb azb_s 0 pwl(0 0 40n 0 40.15n {vdd})
Raz az_s az 2k
Razb azb_s azb 2k
Vref inn 0 0.35
Vearly early 0 pwl(0 0.35 20n 0.35 20.15n 0.352)
Vlate late 0 pwl(0 0.35 50n 0.35 50.15n 0.352)
xearly vdd 0 early inn e2p e2n az azb vbn vbp en enb 0 pophit_disc_core
xlate vdd 0 late inn l2p l2n az azb vbn vbp en enb 0 pophit_disc_core
xlatch_early vdd 0 e2p e2n st stb edec enb pophit_latch
xlatch_late vdd 0 l2p l2n st stb ldec enb pophit_latch
.ic v(edec)=0 v(ldec)=0
.options method=gear reltol=1e-4
.control
set num_threads=1
save v(e2p) v(e2n) v(l2p) v(l2n)
tran 0.2n 90n
let early_diff = v(e2p) - v(e2n)
let late_diff = v(l2p) - v(l2n)
meas tran early_end find early_diff at=89.9n
meas tran late_end find late_diff at=89.9n
let passed = abs(early_end / late_end)
echo "passed = $&passed"
.endc
.end
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names):
    """Values of the named 'name = number' lines; every one must be there, finite and positive."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{name} missing from the simulation output")
        try:
            value = float(found[name])
        except ValueError:
            raise ValueError(f"{name} is not a number: {found[name]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} is not a positive finite number: {value}")
        values[name] = value
    return values


def spice_number(text):
    """A SPICE number with an optional scale suffix and unit, such as 5.7u or 50f."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
              "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def subckt_lines(netlist, name):
    """Lines of one subcircuit, with continuation lines joined."""
    joined = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside = False
    body = []
    for line in joined:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif key == ".ends" and inside:
            return body
        elif inside:
            body.append(line)
    raise ValueError(f"subcircuit {name} not found")


def mim_caps(netlist, subckt, nodes):
    """cap_cmim values in farad of a subcircuit whose terminals touch any of the nodes."""
    caps = []
    for line in subckt_lines(netlist, subckt):
        words = line.split()
        if not words[0].lower().startswith("x") or "cap_cmim" not in (w.lower() for w in words):
            continue
        terminals = {w.lower() for w in words[1:3]}
        if not terminals & {n.lower() for n in nodes}:
            continue
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        if "w" not in params or "l" not in params:
            raise ValueError(f"cap_cmim without w or l: {line.strip()}")
        width = spice_number(params["w"]) * 1e6
        length = spice_number(params["l"]) * 1e6
        caps.append(MIM_AREA_F_PER_UM2 * width * length
                    + MIM_PERIMETER_F_PER_UM * 2 * (width + length))
    return caps


def c1_sides(netlist):
    """C1+ and C1- in farad, each the sum of the MIM units on its stage-2 input."""
    sides = []
    for node in ("i2p", "i2n"):
        units = mim_caps(netlist, "pophit_disc_core", (node,))
        if not units:
            raise ValueError(f"no C1 capacitor on {node}")
        sides.append(sum(units))
    return sides


def ktc_differential(cap, kelvin):
    """rms of the difference of two independent kT/C samples on equal capacitors."""
    if cap <= 0:
        raise ValueError("capacitance must be positive")
    return math.sqrt(2 * BOLTZMANN * kelvin / cap)


def latch_estimate(kelvin):
    return math.sqrt(4 * BOLTZMANN * kelvin * LATCH_GAMMA
                     / (LATCH_GM_ID * LATCH_CAP * LATCH_SWING))


def combine(parts):
    """Root sum of squares of independent rms parts."""
    if not parts or any(p < 0 or not math.isfinite(p) for p in parts):
        raise ValueError(f"bad noise parts: {parts}")
    return math.sqrt(sum(p * p for p in parts))


def run_deck(folder, name, text, names):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp (exit {result.returncode})")
    return parse_figures(result.stdout, names)


def measure(folder, header, netlist, vdd, kelvin):
    """The discriminator's input-referred noise parts in volts, with the gains behind them."""
    fields = dict(header=header, netlist=netlist, vdd=vdd, f_low=F_LOW, f_high=F_HIGH)
    fields["fixture"] = FIXTURE.format(**fields)
    fields["supplies"] = SUPPLIES.format(**fields)
    compare = run_deck(folder, "compare", COMPARE_DECK.format(**fields),
                       ("a1", "atot", "out_rms"))
    autozero = run_deck(folder, "autozero", AUTOZERO_DECK.format(**fields), ("c1_rms",))
    release = run_deck(folder, "release", RELEASE_DECK.format(**fields), ("passed",))
    caps = c1_sides(Path(netlist).read_text())

    parts = {
        "strobe": compare["out_rms"] / compare["atot"],
        "sampled": autozero["c1_rms"] / compare["a1"],
        "c1_ktc": ktc_differential(min(caps), kelvin) / compare["a1"],
        "latch": latch_estimate(kelvin) / compare["atot"],
        "clamp": release["passed"] * ktc_differential(CLAMP_CAP, kelvin),
    }
    return dict(parts, total=combine(list(parts.values())), a1=compare["a1"],
                atot=compare["atot"], c1=min(caps), passed=release["passed"])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        print(f"noise: environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        noise = measure(folder, header, netlist, vdd, kelvin)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"a1 = {noise['a1']:.4g}")
    print(f"a1a2 = {noise['atot']:.4g}")
    print(f"c1_ff = {noise['c1'] * 1e15:.4g}")
    print(f"noise_strobe_mv = {noise['strobe'] * 1e3:.4g}")
    print(f"noise_az_sampled_mv = {noise['sampled'] * 1e3:.4g}")
    print(f"noise_c1_ktc_mv = {noise['c1_ktc'] * 1e3:.4g}")
    print(f"noise_latch_mv = {noise['latch'] * 1e3:.4g}")
    print(f"clamp_release_passed = {noise['passed']:.4g}")
    print(f"noise_clamp_mv = {noise['clamp'] * 1e3:.4g}")
    print(f"noise_mv = {noise['total'] * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
