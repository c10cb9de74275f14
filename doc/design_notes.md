# Design notes

Failures met while designing the first cut, each with its cause and the fix that went in. Figures
are from schematic simulations at the corner named.

## Bias and preamplifier

**Shared VBP line moved the preamplifier load.** With the discriminator core connected, the
stage-1 tail kicks on VBP changed the preamplifier load current, and the preamplifier's closed-loop
output impedance of about 0.5 Mohm turned that into a 67 mV threshold step and a false gain of
238 uV/e- at tt. The load now has its own line (VBPL) with its own diode and a large MIM capacitor
to VDD, and the figures went back to 22 mV and 150 uV/e-.

**Dummy switch on PRE_B leaked into IN.** The always-on dummy's gate tunnelling current (2 pA at
tt, 10 pA at ff_hot) flowed into IN against the sensor leakage and pushed OUT to 0.19 V. The dummy
was removed. The injection at the fall of PRE now pushes OUT up, and the feedback PMOS bleeds it
off.

**Feedback gate replica at the wrong density.** A first replica of the input device for VFB
(W = 0.15 um) put VFB 70 mV below IN and cut the ff_hot gain to 49 uV/e-. The next one, denser,
put VFB 70 mV above IN at ss_cold through the narrow-width effect. The replica is now
W = 0.3 um, L = 1 um at 60% of the input device's current density, and VFB sits 15 to 50 mV below
IN over the corners.

**Default gmin swamped the input node.** ngspice's gmin of 1e-12 S is larger than the slow loop's
conductance at the femtoampere currents on IN at ss_cold, so the loop gain fell below one and the
operating point moved by 0.13 V. Every simulation now runs with gmin = 1e-15 S, set once in the
sign-off configuration.

**Dead bias state.** A cascode on the VBP mirror gated by VFB, which is itself made from VBP, gave
a second operating point with no current, and the preamplifier stayed off in transient. The
cascode was removed.

**Wide load mirrored low.** One 20 um load device ran 20% below its 4 um diode because of the
width effect. Five fingers (ng = 5) of the diode's width fixed the ratio.

**Cut device at the load's source.** Its drop changed with VDD and moved OUT by 7.7 mV for a 20 mV
supply step. Moving it below the load and cascoding the VBPL and VBPC mirrors brought this to
about 2.4 mV at OUT.

**Larger VBN and VBP capacitors slowed wake-up.** They pushed VREF settling to 0.6 to 0.75 us at
ss_cold, past the 0.5 us budget, and were reverted.

**Clamp switch too weak at ss_cold.** At W/L = 0.3/0.13 um it gave 40 kohm with VREF at 0.41 V.
L = 0.3 um, which has a lower threshold, gives about 16 kohm, with half-width dummies on CLAMP_B.

## Discriminator

**Wide single devices mirrored 1.5 times the unit current.** An 8 um NMOS carried 6 uA instead of
4, and stage 1's diode loads were starved to 0.02 uA at ss_cold. Mirrors are now fingers of the
unit width (ng), which hold the ratio within about 1% at every corner.

**SR latch offset.** A NAND SR latch straight on the StrongARM outputs loaded them unequally with
its state and gave a 14 mV built-in latch offset. Inverter buffers and a NOR SR latch brought it to
0.01 mV.

**SR latch started half-way.** The operating point puts the SR latch at its metastable middle, and
a noiseless transient keeps it there, drawing 10 to 60 uA even in power-down. Silicon would fall to
one side through noise, but the power-down state should not depend on it. EN_B is now a third input
of the NOR on the DEC side, so power-down holds DEC at 0 with no fight, and the powerdown bench runs
without an initial condition (54.6 nA at ff_hot).

**Floating I2 nodes in the compare-state noise run.** The leakage of the open az switches parked
the floating stage-2 inputs at 0.38 V instead of their auto-zeroed 0.72 V. The noise bench holds
them with 1 Gohm resistors, whose pole near 3 kHz lies far below the band.

**Offset bench stopped on one sample.** One mismatch sample stopped with 'timestep too small' at
the strobe, on node VBN. The bench's bias stand-in had no decoupling, and a cap_cmim like the bias
block's fixed it.

**Stage 1 settles slowly in auto-zero.** Its diode loads at gm/ID of about 10 with about 18 fF on
O1 give a time constant of about 13 ns against the 5.9 ns of the architecture's budget, so 21 to 24% of the clamp-release
step still reaches stage 2 at the az release instead of 3%. A faster stage 1 needs about 6 uA and a
lower A1. The residue is 0.06 mV rms, so it was kept and the noise bench adds it.

## Sequencer, drivers and benches

**Sequencer never reset in d_cosim.** With PD high from t = 0, Icarus saw no rising edge and the
asynchronous clear never acted, so every output stayed unknown. The chain bench holds PD low for
2 ns and then raises it.

**Missing compiled sequencer only warned.** d_cosim gives a warning, not an error, when its vvp
file is missing. The chain still fails, because the READY measures find nothing and void the run.
The bench links build/rtl/sequencer.vvp into its run folder from its own control block, since
$ROOT was empty inside an included file.

**Comparisons read as redirects.** In ngspice control scripts, `>` inside `let` and `if` is taken
as an output redirect. The benches use `gt` and `lt`.

**Bisection state lost between transients.** Each transient starts a new plot, and the vectors of
the old one are out of reach, so the supply bench keeps its bisection state in `set` variables.

**Bench bias source counted in the channel current.** The chain's 1 uA PMOS mirror first sat on
VDD. It now has its own supply, so ivdd_avg_ua is the channel alone.

**Chain run time.** A 0.1 ns maximum step took about 3.6 CPU minutes a run. A 1 ns maximum step
gives 50 to 78 s with the same decisions at every corner.

**Two loops in one netlist lost the operating point at ss_cold.** With the stage-2 auto-zero
fixture added to the preamplifier's loop deck, gmin stepping and source stepping both failed at
ss_cold, and ngspice fell back to a transient operating point that left IN unsettled. The slow
loop's unity-gain frequency read 22 kHz instead of 4.4 kHz. More source steps (srcsteps = 50) give
a true operating point, and the figures then equal those of each loop simulated alone.

**Chain operating point at ss_cold.** The chain bench's operating point at ss_cold converges only
through ngspice's transient fallback, because the sequencer's outputs are unknown at t = 0 and the
phase drivers sit at mid-rail. More source steps, which mended the loops bench, made this operating
point fail outright, so they were not kept. The bench holds the channel in power-down for 500 ns
before the first wake-up, and the power-down state sets every phase and resets the SR latch, so the
start state does not reach the rows that are judged.

## Large hits (resolved by the per-row restore)

The first cut's continuous feedback compressed large hits and let each row depend on the ones
before it: 640 e- followed by two rows of 360 e- left the last one with no margin, and a 16400 e-
hit collapsed OUT before its own strobe. The per-row restore described below replaced it.

## Supply step

The first cut moved the threshold by 2.59 mV at ss_cold for a 20 mV step (1.89 at tt, 1.49 at
ff_hot), against 2 mV. At ss_cold, +20 mV and 160 e-, NC - NR moved 1.82 mV at the strobe. The
largest path was the preamplifier load's own line: the VBPL mirror's bottom device sits at
Vds = 0.15 V, barely saturated, and its cascode gate VFB rises 1 mV with the step, so the load
carried 6.3 nA more and OUT rose 2.7 mV through the 0.5 Mohm closed-loop output impedance. The
design review's formula for the supply step left this path out. VBPC adds about 0.22 mV, VBP
about 0.09 mV, and the stages and latch 0.5 to 0.7 mV referred to the input, since both stages are
still recovering from the threshold step at the strobe.

Three attempts were made, each run on the supply bench at the three corners:

| Attempt | Change | ss_cold | tt | ff_hot | Result |
|---|---|---|---|---|---|
| 1 | VBPL capacitor 24 to 34 um square, VBPC 10 to 20 um, VBPL cascode 4 um (2 fingers) to 1 um | 1.73 | 1.06 | 0.78 mV | reverted: the narrow cascode pushed the VBPL mirror's bottom device into triode (0.102 V against 0.111 V) and cut the load current 4.5% |
| 2 | capacitors as in 1, plus 3.2 fF from NR to VDD | 1.26 | 0.59 | 0.34 mV | reverted: the larger capacitors slew too slowly from their 0.5 to 0.9 uA diodes, so at ss_cold the gain fell to 78 uV/e- and start-up drift rose to 0.87 mV |
| 3 | 6.3 fF MIM from NR to VDD in the discriminator core, C_R made that much smaller | 1.33 | 0.65 | 0.29 mV | kept |

NC carries 5 to 9% of a supply step at the strobe through the preamplifier and C_CL. The 6.3 fF
from NR to VDD is 6% of C_NC, so NR now takes a similar share and most of the step reaches the
discriminator as common mode. NR's total capacitance is unchanged, so the threshold and the
clamp's kT/C stay as they were. A step at 45 ns or 85 ns gave smaller shifts than the bench's
60 ns in scratch runs at ss_cold.

Two more failures were met on the way. Bias-line capacitors are limited by how fast their diodes
can slew them at wake-up, not only by the small-signal time constant. And a cascode on a mirror line
must keep the mirror device's Vds above Vdsat at every corner.

## Per-row restore

The feedback PMOS now restores IN and OUT in k = 0 of every row with its gate on VSS, sits on VFB
in k = 1 and is tied to OUT from k = 2 to k = 9. Figures below are from `signoff sim` runs of the
frontend and chain benches at the corner named. Until the core was drawn they used the
schematic core, and afterwards the extracted one.

**Restore too weak at 0.15/2 um.** The first cut's feedback device conducts about 1 Mohm with its
gate on VSS at tt and 1.5 Mohm at ss_cold, so the restore loop barely settled in 10 ns and rows
started up to 60 mV apart at OUT. A DC sweep of the kit model at Vsg = 0.5 V gave the on-resistance
and the Vsg = 0 current of several sizes. The device is now 0.45/0.3 um (about 140 kohm at ss_cold,
250 pA at Vsg = 0 at ff_hot).

**Gate charge drawn from OUT.** With the gate pulled straight from VSS to OUT at the end of restore,
the charge for the gate node came from OUT while the feedback PMOS was still on, so IN followed OUT
down by up to 15 mV at ff_hot and the pedestal reached +110 mV. In k = 1 the gate now sits on
VFB, which charges it from the bias line, and hold ties it to OUT only at k = 2. This took the
pedestal to within 4 mV at every corner on that build.

**Dummy switched while the feedback PMOS still conducted.** A dummy driven by RESTORE_B turned on
at ss_cold before the slowly rising gate had turned the feedback PMOS off, so the still-closed loop
refilled the charge that the dummy took, and its size barely moved the pedestal. Its pull-down is
now 2 um long, so it turns on after the gate has risen. A dummy driven from the gate node itself
sequenced correctly but added 7 fF to the gate node and was dropped.

**Kick at the start of hold.** WAKE's edge coupled through the overlaps of the gate switches and
pulled the gate 80 mV below OUT for a nanosecond, which dropped OUT by 36 to 40 mV at k = 2 and
reached the window through stage 1's slow settling. The series PMOS that cut the pull-up in
wake-up was removed (PRE holds the preamplifier then anyway), the switches were made small, and an
NMOS dummy on WAKE_B takes back the VFB switch's charge. The kick is now about 8 mV at OUT at tt.

**VFB off the restore level.** The VFB replica (0.24/1 um) sat 10 mV below OUT's restore level at
tt, 8 mV above at ss_cold and 28 mV below at ff_hot. A DC sweep of replica sizes against the input
device, combined with those in-circuit offsets, put a 0.36/2 um replica 3 to 4 mV from the restore
level at every corner, and it was taken. The pedestal barely moved with it, so the VFB offset was
not the main cause of the corner spread, and the later fixes below were still needed.

**First row after wake-up drifted at ff_hot.** With PRE released 50 cycles into wake-up, the first
row's restore started 250 mV from its operating point at ss_cold and did not finish. PRE now
holds the preamplifier until the first row. At ff_hot the feedback PMOS's 250 pA at Vsg = 0 makes
hold a leaky integrator with a time constant near 50 ns, so any pedestal there drifts within the
window, and the startup row read 2.0 to 2.6 mV. The dummy's length sets the balance:

| Dummy (um) | Pedestal tt / ss_cold / ff_hot (mV) | Startup drift ff_hot (mV) | Result |
|---|---|---|---|
| 0.225/0.26 | -1.5 / 9.0 / -2.1 | 2.03 | startup missed |
| 0.225/0.34 | 10.3 / 17.6 / 13.3 | 0.50 | pedestal missed |
| 0.225/0.30 | 4.3 / 13.3 / 5.5 | 0.64 | kept; the ss_cold pedestal fell to 6.8 mV once the frontend bench waited 3 us for the bias |

Releasing PRE one row early made the first-row drift worse (1.6 mV at tt), and a 15 ns restore
did not change the ff_hot drift, so neither was kept.

**Stage 1 saturated through the next row.** After 16400 e- one stage-1 output sat near VSS, and
its bleed let it climb back at about 12 mV/ns, so it was still moving after the az release and the
360 e- row after it decided 0 at every corner. A 0.3/0.13 um NMOS now shorts stage 1's outputs in
k = 0 (port EQ of the core, driven by RESTORE).

**Bias lines kicked by a saturating hit.** OUT at VDD took the load and its cascode out of
saturation, which pushed VBPC up by 48 mV and VBPL by 8 mV, and the next rows' restore level and
gain moved with them. A PMOS from OUT to VSS with its gate on VBPC now clamps OUT near 0.95 V, the
cascode is 5/0.3 um instead of 10/0.5 um, and VBPC has 600 fF instead of 150 fF. Attempts on OUT's
distance from its quiet-row level at the end of restore after 16400 e- (restore_recovery, 1 mV at
ss_cold):

| Attempt | Change | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| 1 | clamp 1/0.3 um | 2.15 | 1.95 | 2.09 |
| 2 | clamp 0.3/0.3 um | 4.07 | 4.06 | |
| 3 | clamp 2/0.3 um | 1.42 | 1.20 | |
| 4 | clamp 4/0.3 um | 1.22 | 1.04 | 1.43 |
| 5 | clamp 4 um, VBPC 600 fF | 1.09 | 0.86 | 1.18 |
| 6 | clamp 4 um, VBPC 1 pF | 1.51 | | |

Attempt 5 is kept. The remaining error is the clamp's own gate charge on VBPC. The 360 e- row
after 16400 e- decides right at every corner, with 14.1 mV of margin at ss_cold.

**Margins read with the pre-az offset.** The chain first printed NC - NR at the strobe, which
includes what the auto-zero removes. It now prints the change from the az release to the strobe.

**Threshold centred.** On the restored channel's first cut, the switched overlaps and the dummy
raised C_f to 1.06 fF (measured in hold at tt), so the charge gain is 69 to 85 uV/e- instead of the 150 to 200 of the plan. At VTH = 0.27 V,
360 e- kept only 4.4 mV at ff_hot against 15 mV for 0 e-. VTH is now 0.18 V, and the margins are
9.2 to 14.3 mV for 360 e- and -10.2 to -11.8 mV for 0 e-.

**Frontend bias settling.** With VBPC at 600 fF, the frontend bench's 1.5 us of bias settling was
too short at ss_cold, and the drift read 15 mV. The bench now waits 3 us, as the wake-up does.

**Hold state without an operating point.** In hold, IN's only DC path at ss_cold is a few fA
through the feedback PMOS, and NC and NR float with the clamp open. With the extracted core ngspice
found no operating point. The loops bench now ties IN to its restore level and NC and NR to VREF
through 1 Tohm and keeps az on, as it is in k = 2 and 3.

## Random rows

`make record-rows` ran 200 rows of 0, 360, 1640 and 16400 e- from seed 1 through the whole channel
with the extracted core, at tt, ss_cold and ff_hot (doc/rows_record.md has the run). Every row
decided right at every corner. The smallest hit margin was 8.8 mV (ff_hot, 360 e- after 0 e-) and
the largest miss margin -9.35 mV (ff_hot, 0 e- after 16400 e-). What came before a row moved its
margin by at most about 2 mV, against up to 21 mV on the first cut.

On the front end with the larger gain on NC - NR the same record (commit 354e28d) again decided every
row right. The smallest hit margin is 16.4 mV (ff_hot, 360 e- after 0 e-), but the largest miss
margin is -5.15 mV at ff_hot, for 0 e- directly after 16400 e-, against -11.3 mV at tt and ss_cold.
The slower restore leaves about 2.5 mV of that hit at ff_hot, so the row after a saturating hit
keeps only about two sigma of the noise on NC - NR there.

## Crossings

`make crossings` runs every bench once at the crossings of the ranges, with the extracted core.
On the restored channel's first front end (commit c64e924) every run finished, every decision was right, and every row that
holds at every corner was met. The project's rows were met too (pedestal 1.6 to 6.8 mV, drift
-0.83 to -1.20 mV, threshold step 12.6 to 13.2 mV). Three figures stand out. OUT's distance from
its quiet-row level after 16400 e- reads 2.64 mV at ff with slow passives, above the 1 mV that
restore_recovery holds at ss_cold, and it is listed with that row. The average current reads
25.2 uA there, against the 24 uA that the specification sets at tt alone. The discriminator noise
misses the 0.3 mV stretch limit at three crossings.

On the front end with the larger gain on NC - NR (commit 40a679d), the crossing runs found one miss.
At ff, 85 C and 1.08 V the start-up drift is 1.071 mV against 1 mV, where ff_hot at 1.32 V gives
0.975 mV. Its cause is the one that limits the dummy's size (see "Dummy size against start-up and
mismatch"), so it is listed in signoff/pending rather than mended by the dummy alone. Every other
figure met the rows that hold at its crossing.

The crossing ss_hot_low_supply (slow transistors, 85 C, 1.08 V, slow passives, 10 pA) joined the
runs when the output clamp was found on at OUT's level there (see "Output clamp at slow transistors
and 85 C"). On the replica-gated clamp (commit b17d4f7) the gain on NC - NR is 88.2 uV/e- there and
the supply step moves the threshold by 1.02 mV. Two figures miss. The chain's 360 e- row after
16400 e- decides 0 at ss_hot_low_supply, and the start-up drift at ff_hot_low_supply is 1.048 mV
against 1 mV. Both are listed in signoff/pending.

The crossing ss_hot_nominal_supply (slow transistors, 85 C, 1.2 V, slow passives, 10 pA) joined the
runs with the rows decisions_slow_hot and decisions_slow_hot_mismatch. With the restore from the
falling edge in k = 9 and the dummy at 0.21/0.32 um (commit c02940e, see "Restore from the falling
edge before each row"), every figure meets the rows that hold at its crossing: the chain decides
every row right at all six crossings, the gain on NC - NR there is 75.1 to 89.9 uV/e-, and the
start-up drift at ff_hot_low_supply is 0.32 mV. Neither listing is left in signoff/pending.

## Drawn core

The discriminator core is drawn by layout/disc_core.py from the kit's PCells. Failures met:

- The ntap's own buried layer clashed with the one the DRC deck derives under wells wider than
  3 um (NBL.a). Wide wells now reach 1.3 um past their devices.
- A Metal3 spine with one via was under the minimum area (M3.d). Spines are at least 0.8 um long.
- The cmim PCell at 2 um draws a 1.26 um top plate (TM1.a). The script draws a 1.64 um plate over it.
- Four 2.825 um C1 units were 1.75% short of the schematic's area in LVS. Units are now 2.85 um.
- The first wiring put 74 fF on I2 and 55 fF on O1 and cut A1 A2 from 24 to 8. Local spines and
  spaced tracks bring them to 17 and 15 fF.
- The O2P track beside VBP and the AZ_B spine beside VBN gave a -22.8 mV preamplifier pedestal
  through the shared bias lines. Bias tracks now run between supplies.
- AZ_B coupled 0.34 fF to I2N and 0.04 fF to I2P. Symmetric shields fixed it.
- The noise bench expected one C1 capacitor a side, and the extracted core has four units a side.
  It now sums the units on each stage-2 input.
- In the core's own configuration the noise row was not measured while the latch, its load, was
  listed as a cell without a layout. The latch now comes in as a plain include there.

## Real-number model

The model's first offset was the frontend bench's zero-charge drift alone. Its 50% point,
(step - drift) / gain, came out 178, 169 and 197 e- at tt, ss_cold and ff_hot, 11 to 20% below the
transistors. Stage 1 is still settling at the strobe and carries some history from before the az
release, so NC alone does not set the trip. The model bench now replays the frontend's own NC and
NR waveforms into the extracted discriminator and the latch, bisects the share of a 360 e- hit at
which the latch trips, and adds that trip offset to the drift. The model then reads 2.8 to 5.7%
below the transistors (model bench in the CI run of commit abf3332, schematic blocks with the
extracted core).

The first transistor bisection ran in the first row after the operating point, which trips about
7% higher at tt (214 e- against 200 e- in the third row, in scratch runs of the model bench's
channel deck). The restore opens from its DC level
there, and the preamplifier is still settling from it through the auto-zero. The bench now runs two
quiet rows, which must both decide 0, and bisects the third.

The noise at NC is dominated by the preamplifier over the window from the az release to the
strobe (same run, .noise estimates: 2.03 mV rms at tt, 2.47 mV at ff_hot, 0.76 mV at ss_cold). Between 1 and 10 MHz most of it
comes from the VBPL mirror and the load device. The fake-hit figure at ff_hot (1.2e-7 per row) has
less than a decade of margin to its 1e-6 limit, so this noise is the first thing to cut if VTH is
lowered.

At ff_hot the DC operating point of the model bench's noise deck shows about 49 pA of gate current from each
clamp dummy (gate at VDD) into NC and NR. With 1 Gohm holders it lifted NC 53 mV above VREF, so the
model bench uses 100 Mohm holders there. The frontend's transient shows no such ramp over a row.

## Live window

The arrival sweep (`make arrival-sweep`, records/arrival_sweep.toml, schematic blocks with the
extracted core) moves a 360 e- hit across one row. It decides a hit for
arrivals from about 25 to 70 ns at tt, a 45 ns window rather than the 25 ns of the plan. The window
opens about 15 ns before the az release. Stage 1's output is still settling from a hit that arrives
late in the auto-zero when stage 2's auto-zero opens, and the part that stage 2 has not stored reaches
the latch. A 360 e- hit at 25 ns moves NC by only 2.35 mV after the release but reaches the latch
with +25 mV. The window
closes about 20 ns before the strobe, where the preamplifier and the stages have not followed the hit
yet. At least 90% of the late-arrival signal reaches NC for arrivals from 38 to 74 ns (36 ns). The
model counts all charge from the az release to the strobe and has no such edges, so it describes a
hit that arrives at 55 to 60 ns, as the benches inject it.

## Sequencer in the flow

OpenROAD hung while saving the final report's image of the worst path, because the clock tree's
dummy loads leave a pin on no net. The configuration gives the tree builder its arguments in full
with dummy loads left out. The flow script has its own time-outs so that a hang fails.

The routed sequencer draws about 80 uA from VDDD in rows at tt and 98 uA at ff_hot
(`make sequencer-current`, records/sequencer_current.toml, routed netlist at transistor level), against the
48 uA that the design review estimated from the flip-flops alone. The clock tree and the 21
flip-flops at 100 MHz account for most of it, and OpenSTA's Liberty power estimate (78.6 uA at
typical with 5% input activity) agrees. In power-down with CLK running it draws 0.57 uA at tt and
1.66 uA at ff_hot, because the clock gate's input stage still toggles. Neither is in a row of the
specification, which holds the channel's VDD pin, but a column that shares the sequencer must budget
it. A Gray-coded or one-hot row counter and a clock gate ahead of the column's buffers are the
obvious next steps.

## Discriminator noise, stretch limit

The noise row (0.6 mV) is met, and the stretch limit (0.3 mV) is missed at ff_hot with 0.374 mV on
the extracted core. At ff_hot the parts are stage 1 at the strobe (0.23 mV), stage 2's noise sampled
at the az release (0.18 mV), the latch estimate (0.19 mV), the clamp's kT/C (0.11 mV) and C1's kT/C
(0.07 mV). Three attempts were run on 2026-12-21 as scratch copies through the noise bench at ff_hot with
the schematic core, whose baseline reads 0.394 mV. The charge gain comes from the frontend bench at ff_hot on the same schematic.

| Attempt | Change to stage 1 | A1 A2 | Noise (mV rms) | Charge gain (uV/e-) |
|---|---|---|---|---|
| baseline | | 18.7 | 0.394 | 73.5 |
| 1 | diode loads 8 um long instead of 4 um | 24.0 | 0.333 | |
| 2 | input pair 10 um wide instead of 5 um | 21.5 | 0.345 | |
| 3 | stage 2's diode loads half as wide (stage 2 only) | 22.9 | 0.387 | |
| 1 and 2 | both | 27.6 | 0.297 | 63.7 |
| 1 and 2, loads 12 um | both, loads 12 um long | 31.6 | 0.279 | |

Only the combination meets 0.3 mV, and its wider input pair adds gate capacitance on NC. That cut the
charge gain at ff_hot by 13%, which on the extracted core would put it near 60 uV/e-, the
specification's minimum. The longer loads also slow stage 1, which narrows the live window. The
change would need the core redrawn and every row run again, so the stretch row stays unmet and
listed, with the combination as the candidate.

## Figures where the discriminator decides

**Gain taken at NC alone.** The frontend bench took the charge gain from NC, but the
discriminator decides on NC - NR, and NR followed NC by 15.5% at ff_hot through stage 1's input
pair and its shared tail. The row read 69.4 uV/e- at ff_hot while NC - NR gave 58.6 uV/e-, below the
specification's 60 (frontend bench at ff_hot on the landed design, extracted core). The bench now
takes the gain on NC - NR and prints the gain at NC and NR's share beside it. The model's noise,
gain, threshold slope, offset and restore residue are taken on NC - NR as well.

**Hold point railed at ss_cold.** The model bench's noise deck and the loops bench tied IN to its
restore level through 1 Tohm in hold. At ss_cold the junction current leaving IN exceeds what the
feedback PMOS carries at Vsg = 0, so IN sagged to 0.408 V and OUT sat on its clamp, 380 mV above its
restore level (17 mV high at tt). The ss_cold noise, ENC and hold loop all came from that railed
point. An inductor of 1e12 H (1e18 H in the loops bench) now holds IN at its restore level at DC
only, and each bench fails when OUT in hold is more than 5 mV from its restore level. The first
version ran the inductor straight to the holder's level, so it also forced IN in the restore state
(0.47 V instead of 0.522 V at ss_cold). A series resistor of 1 Tohm in restore and 1 ohm in hold
fixed it. On the landed design the hold loop at ss_cold went from a gain of 0.017 with no crossover
to a gain of 5.1 with 171 degrees of margin, and the preamplifier's ENC at ss_cold from 10.5 to
23.1 e- (scratch runs of the model and loops benches at each corner).

**Threshold switches overlapped.** THR_B was one inverter and THR two inverters from THR_D, so both
threshold switches conducted for about 80 ps at every k = 0 edge. The extra charge drawn from VTH
was only 0.06 to 0.24 fC per row, 3 to 11% of NT's own charge, because the half-on switch and the
source resistance limit the crowbar to about 11 uA. The design review's 2 fC estimate did not hold
in simulation. A cross-coupled NOR pair with two inverters on each side now breaks before it makes.
A row on the gap between the drives guards it, because a bound on the drawn charge cannot resolve
an overlap this small.

## Gain and noise on NC - NR

Unless another run is named, the figures below come from scratch `signoff sim` runs of the named
bench and corner while designing, with the schematic front end and the extracted core.

**C_f carried the dummy.** The dummy's two diffusions and its channel sat in the feedback PMOS's
well on OUT, so they were part of C_f, where the Miller factor multiplies them about 30 times. An
.ac run in hold at tt with two sensor capacitors (4 and 8 fF) gave C_f = 1.18 fF. The dummy now has
its own small well on VFB, the replica of IN's restore level, which brought C_f to 0.90 fF. C_CL
went from 80 to 100 fF, with C_T and C_R scaled alongside it, so that stage 1's gate capacitance is
a smaller share of C_NC. The gain on NC - NR at ff_hot went from 58.6 to 75.0 uV/e-.

**Dummy well on IN.** A first version tied the dummy's well to IN. Its gate-to-well charge then
landed on IN. That charge barely changes over the corners, while the feedback channel's charge falls
at ss_cold, so the pedestal at ss_cold reached 24.6 mV. On VFB that charge goes to a bias node, and
the corners balance again.

**Dummy size against start-up and mismatch.** The dummy's width moves the pedestal by about 0.5 mV
per nm at every corner (its overlap charge), and its length by 0.22 mV per nm at ff_hot but 0.12 mV
per nm at ss_cold, where its channel barely forms. At ff_hot the zero-charge drift falls by about
0.22 mV for every mV that the pedestal rises. Start-up at ff_hot needs the nominal pedestal there
at or above about -1.7 mV, and the mismatch sample with the highest pedestal sits about 11.5 mV
above the nominal, so the nominal must stay at or below about -1.5 mV. A 0.26 um long dummy failed
start-up (1.06 mV at ff_hot), and 0.215/0.285 um failed that sample (10.14 mV). 0.21/0.295 um lands
at -1.9 mV. The margins left are small, and a smaller spread needs a smaller feedback PMOS, whose
channel charge mismatch sets it, at the cost of the restore.

**Filtered VBPL line.** A 0.15/4 um NMOS in series between the VBPL diode and its capacitor removed
the line's noise, but VBPL then answered the row's kicks on VBN within the window. It moved 0.4 mV,
and at ss_cold the pedestal reached 13.2 mV and the drift 3.25 mV, so it was dropped. The load and
the VBPL diode are instead 1/4 um fingers deep in strong inversion (gm/ID near 6), which cut the
bias lines' noise into the load from about 14 to about 4 e- at ff_hot.

**Noise charge still high at ff_hot.** enc_total is 18.5, 15.9 and 33.9 e- rms at tt, ss_cold and
ff_hot (model bench at each corner on the final netlists), against 15. Three attempts are recorded
above: the smaller C_f with a larger C_CL (26.4 to 18.0 e- at tt and 37.0 to 28.3 e- at ff_hot for
the preamplifier part), the load and its line in strong inversion (kept), and the filtered line
(dropped). At ff_hot the breakdown (`make noise-breakdown`) puts the largest parts in the feedback
PMOS's channel at Vsg = 0, which carries about 250 pA there, and in the load and the input device.
The first needs a hold that conducts less at ff_hot without slowing the restore at ss_cold, and the
other two need more current or more input area, so the row stays pending.

**Restore after 16400 e-.** The restore's tail is the loop's C_L/gm within the 10 ns restore, so
the larger C_CL slowed it. Chain runs at ss_cold of restore_error_mv:

| Attempt | restore_error_mv | Result |
|---|---|---|
| C_CL 120 fF | 2.58 | too slow |
| C_CL 100 fF | 2.08 | kept, for the gain |
| C_CL 80 fF | 1.46 | gain at ff_hot 69.8 uV/e-, below the 70 of the budget |
| VBPC diode 0.15/5 um, a lower output clamp | 2.01 | the clamp leaks from OUT, chain gain 7% lower |
| preamplifier at 6 uA, input 0.72/1 um | 1.20 | gain at ff_hot 69.2 uV/e- |
| preamplifier at 6 uA, input 0.6/1 um | 1.81 | 0.8 uA more, not kept |

Reaching 1 mV needs more preamplifier current than the average-current limit leaves, or a restore
that does not have NC clamped on OUT's load.

**NR following NC through stage 1.** NR's gate capacitance to stage 1's shared tail, which follows
half of NC's step, makes NR follow NC by 13 to 15%. Two changes of the core were tried and not kept.
Neutralisation, a capacitor from each input to the stage-1 output of opposite phase (about C_gs/A1),
cut the share from 15.5% to 7.4% at ff_hot with 5.1 fF. It also feeds NC - NR back positively and
carries stage 1's settling after the az release onto it, so start-up at ss_cold went from 0.48 to
0.93 mV (1.43 mV with the new front end), supply_step from 0.86 to 1.27 mV, and with 6.3 fF on the
schematic the threshold step at ss_cold reached 17.8 mV. A shorter input pair at the same W/L (4/0.4
um instead of 5/0.5 um) cut the share to 13.1% and raised the gain at ff_hot by 6%, and equal widths
in the az transmission gates removed a 9 mV kick on stage 1's outputs. Together with the new front
end, though, start-up at ff_hot read 1.09 mV against 1 mV (a sign-off run of that commit), and 1.13
mV with the old az switches. The core stays as drawn before, where start-up at ff_hot reads 0.98 mV.

**Discriminator noise, new attempts.** Four more attempts at the stretch limit on stage 1, at
ff_hot: a 10 um pair with 8 um loads and 7.5 fF of neutralisation gave 0.288 mV but a gain of 149
uV/e- and a threshold step of 29 mV at ss_cold; a 7.5 um pair with 6 um loads and 4.1 fF gave 0.324
mV; 8 um loads with 6.3 fF and balanced az switches gave 0.324 mV with a 21.5 mV step at ss_cold;
and the 10 um pair with 8 um loads, balanced switches and 3.5 fF, drawn and extracted, gave 0.298 mV
with 48.8 uV/e- on the old front end. Lower noise needs a larger A1 or a wider pair, a wider pair
needs stronger neutralisation, and a larger A1 raises the loop gain of any neutralisation, so the
threshold step at ss_cold leaves its range.

## Output clamp at slow transistors and 85 C

Unless another run is named, the figures below come from scratch `signoff sim` runs of the named
bench, with the schematic front end and the extracted core. The .op sweeps were hand-run decks of
the bias, preamplifier and clamp schematics outside the project, and are not committed.

**Clamp on at OUT's level.** The output clamp had its gate on VBPC. The VBPC diode, 0.15/3 um at
0.5 uA, is deep in strong inversion, so its Vsg grows with temperature and reaches about 0.83 V at
ss and 85 C. At 1.08 V VBPC then sat at 0.25 V, and the clamp carried about 100 nA with 2.5 uS at
OUT's 0.52 V. The gain on NC - NR fell to 53.9 uV/e- there (frontend bench at ss_cold with 85 C and
10 pA), against the 60 uV/e- that every corner of the ranges must meet. No sign-off corner or
crossing ran slow transistors hot, and the bias's own comment had set VBPC against the clamp at
ss_cold alone. The project row charge_gain_slow_hot now holds the frontend gain there, and the
crossing ss_hot_low_supply runs every bench there.

**Why a gate from VDD cannot serve.** At 1.08 V and 85 C only 0.21 V lie between OUT's operating
point (0.52 V) and the level at which the load leaves saturation (0.73 V, the load current 1% down),
while one MOS clamp needs about 0.33 V there to go from 0.5 nA to the 5 uA of the load. A gate set
a fixed step below VDD must either leak at 85 C or let a saturated OUT rise well past the load's
edge at -20 C. A separate 0.15/3 um diode at 0.25 uA kept the clamp under 0.2 nA at every corner but
held a saturated OUT at 0.94 V at ss_cold, and restore_recovery rose from 2.12 to 2.59 mV.

**Replica gate.** VBPO now comes from a replica of the clamp that hangs from VFB, which sits at
OUT's restore level, and carries 15 to 32 nA from VBN. The clamp's gate thus follows OUT's operating
point, and the clamp carries a fixed share of the replica's current there. The replica is four
times the clamp's width in a well on its source, while the clamp sits in the load's well, whose
body effect brings the share down. A .op sweep of the bias with the clamp over ss, tt and ff, -20,
27 and 85 C and 1.08, 1.2 and 1.32 V gives 0.02 to 0.4 nA at OUT's operating point, and the full
load current 0.26 to 0.30 V above it at -20 C and 0.32 to 0.37 V above it at 85 C.

**OUT's capacitance.** The old clamp's well and gate sat on OUT and gave it a few fF. With a 4 um
clamp in the load's well, the front end's noise over the window rose by 4% at every corner, and the
first row's drift at ff_hot reached 1.15 mV against the startup row's 1 mV. An ideal 3 fF from OUT
to VSS brought both back (0.937 mV), and so does an 8 um clamp with a 32 um replica, which is kept
(0.928 mV). A kit MIM of 3 fF did the same for the drift, but it moved every later device's
mismatch draw, and the fixed-seed sample 7 at ff_hot then read a pedestal of -8.54 mV and a drift of
3.03 mV against 2 mV. The drift at ff_hot runs at about -0.35 times the pedestal, so the drift bound
holds the pedestal within about -5.7 mV, tighter than the pedestal's own row. The draws of the kept
netlist stay within 1.13 mV of drift.

Clamp gates tried, with the clamp's current at OUT's level at the worst point of the .op sweep and
the frontend gain at ss, 85 C and 1.08 V (scratch `signoff sim` runs of each version):

| Clamp gate | Clamp at OUT's level | Gain at ss, 85 C, 1.08 V | restore_recovery at ss_cold | Result |
|---|---|---|---|---|
| VBPC, 4 um clamp in a well on OUT | 98 nA | 53.9 uV/e- | 2.12 mV | the fault |
| diode 0.15/3 um at 0.25 uA, 4 um clamp | 0.16 nA | 89.3 uV/e- | 2.59 mV | saturated OUT too high at ss_cold |
| replica 16 um at 15 to 27 nA, 4 um clamp | 0.39 nA | 89.2 uV/e- | 2.01 mV | first row at ff_hot 1.15 mV |
| replica 32 um at 15 to 32 nA, 8 um clamp | 0.39 nA | 88.1 uV/e- | 2.17 mV | kept |

The kept version's figures come from the sign-off run of commit b17d4f7.

**Recovery after a saturating hit at ss, 85 C and 1.08 V.** With the clamp off at OUT's level, a
saturated OUT there sits 0.32 to 0.37 V above its operating point, against 0.18 V while the old
clamp leaked. The restore at that point leaves 18 to 19 mV at OUT per volt of that step (chain
bench, restore_error_mv over the saturated OUT's height), so OUT ends k = 0 6.4 mV off and IN about
4 mV high. In hold OUT then falls, NC - NR stands about 24 mV off at the az release, and the
threshold step with its switching kick drives stage 1 past its linear range. The 360 e- row
directly after 16400 e- then decides 0, although NC - NR gains 18.1 mV over its window. The chain
bench at that point (`signoff sim signoff/pophit.toml chain --corner ss_cold --at temp=85 --at
ileak=1e-11 --samples 10`, commit b17d4f7) gives a gain on NC - NR of 87.4 to 89.5 uV/e- over the
nominal circuit and the ten mismatch samples, and that one wrong decision in the nominal run and in
9 of the samples. Sample 8 also decides 0 on the 360 e- row after 1640 e-, whose unclamped OUT
rises about 0.2 V there. The old circuit decided right there with 51.6 uV/e- and 9.8 mV of margin
on that row. A clamp that leaks more catches OUT lower, so its current at OUT's level was tried
higher (chain bench at that point, extracted core):

| Clamp at OUT's level, ss, 85 C, 1.08 V | Saturated OUT | restore_error_mv | 360 e- after 16400 e-, nominal | Mismatch samples wrong |
|---|---|---|---|---|
| 0.23 nA (kept, 8 um) | 0.85 V | 6.42 | decided 0 | 9 of 10 |
| 1.4 nA (4 um) | 0.81 V | 5.08 | decided 0 | not run |
| 1.9 nA (4 um) | 0.80 V | 4.91 | decided 1 | 5 of 10 |
| 2.8 nA (4 um) | 0.79 V | 4.70 | decided 1 | 5 of 10 |

None holds every sample, and each step costs the clamp's off state, so the kept clamp stays off.
The row was listed in signoff/pending until the restore's start moved (next section).

## Restore from the falling edge before each row

Figures in this section come from scratch runs of the named bench (schematic blocks, extracted
core) unless a sign-off run is named. "Extra move" is how much more NC - NR moves between the
clamp release and the az release in the 360 e- row after 16400 e- than in a 360 e- row after a
quiet row, read from the chain bench's waveforms.

**The 360 e- row after a saturating row, missed at slow transistors and 85 C.** The project rows
decisions_slow_hot and decisions_slow_hot_mismatch (chain bench at ss_cold with 85 C and 10 pA)
read 1 wrong decision in the nominal run and in 9 of 10 samples, and sample 8 also missed the 360
e- row after 1640 e-. The crossing at 1.2 V missed the same row. The 10 ns restore in k = 0 left
OUT 6.4 mV and IN about 4 mV above their quiet-row levels. In hold OUT then settled 36 mV lower
towards the level that IN's stored charge sets, so NC - NR moved 18 mV more than after a quiet
row before the az release, and stage 1, with its 13 ns time constant, was still following it when
stage 2's auto-zero opened.

**Why the restore is slow there.** With its gate on VSS the feedback PMOS has only OUT's level,
about 0.52 V, as Vsg, so at ss it conducts weakly, and the restore loop of the input device and
that PMOS, with C_CL on OUT while NC is clamped, ends with a tail whose time constant grows to 3.6
to 4 ns at ss (-20 and 85 C), against 2 ns at tt and ff_hot. A saturated OUT starts 0.33 V away at
85 C, against 0.28 V at -20 C, so the residue at the end of k = 0 is largest at slow transistors
and 85 C.

| Attempt at ss, 85 C, 1.08 V | Extra move | 360 e- after 16400 e- | Cost |
|---|---|---|---|
| none (10 ns restore in k = 0) | -18.0 mV | decided 0 | |
| preamplifier load at 6 uA | -14.4 mV | decided 1 | 1 uA more; not enough for the samples |
| C_CL 80 fF | -12.6 mV | decided 0 | gain on NC - NR down, margins down 3 mV |
| restore through k = 0 and k = 1, VFB in k = 2, hold and clamp release at k = 3 | -1.7 mV | decided 1 | 10 ns instead of 20 from the clamp release to the az release; every quiet row's margins moved by 2 mV |
| restore to the middle of k = 1, VFB for 5 ns | -6.9 mV | decided 1 | quiet rows' pedestal moved by about -5 mV |
| restore from the middle of k = 9 to the end of k = 0 (kept) | +0.6 mV | decided 1 | a falling-edge flop in the sequencer |

The kept version starts the restore at the falling clock edge in k = 9, after the strobe's
latch has decided, and leaves k = 1 and everything after it as it was. In that half cycle the
clamp is still open, so OUT falls back with NC floating and C_CL off its load, and the restore is
nearly done when the clamp puts C_CL back at k = 0. Its extra move was +0.1 to +1.0 mV at tt,
ss_cold, ff_hot, ss at 85 C and 1.2 V, and ff at 85 C and 1.08 V, and OUT ended the restore after
16400 e- within 0.5 mV of its quiet-row level at each of them, with the dummy still at 0.295 um.

**Early restore in the sequencer.** A falling-edge flop first raised RESTORE early. Synthesis then
gated the clock with a NAND and put an inverter in front of each of the 21 rising-edge flops, and
the routed sequencer drew 99.2 and 122.8 uA on VDDD in rows at tt and ff_hot, against 79.6 and 98.0
uA before (`make sequencer-current` in scratch copies). A latch with its own reset from PD mapped to
a high-enable latch behind a clock inverter and drew 90.6 and 108.5 uA. A latch without a reset,
open while the gated clock is low, which holds it open on the reset state in power-down, maps to one
low-enable latch on the clock tree, and is kept: 84.2 and 99.5 uA (records/sequencer_current.toml,
commit 9b16467).

**Pedestal and first-row drift after the longer restore.** A quiet row's restore now also ends
nearer its level, so the net pedestal in hold, which the old restore's residue had partly offset,
moved by -3.9, -5.5 and -3.0 mV at tt, ss_cold and ff_hot (from -4.14, 3.50 and -1.69 mV), and the
first row's drift at ff_hot grew from 0.93 to 1.19 mV. The dummy on IN was lengthened to trim the
pedestal back (frontend and startup benches at the three corners, startup also at ff, 85 C and 1.08
V):

| Dummy (um) | Pedestal tt / ss_cold / ff_hot (mV) | Drift tt / ss_cold / ff_hot (mV) | First row tt / ss_cold / ff_hot / ff at 1.08 V (mV) |
|---|---|---|---|
| 0.21/0.295 | -7.99 / -2.02 / -4.70 | -1.85 / -1.83 / 0.64 | -1.06 / -0.99 / 1.19 / |
| 0.21/0.31 | -5.56 / -0.18 / -1.53 | -1.74 / -1.73 / -0.05 | -0.99 / -0.94 / 0.55 / |
| 0.21/0.315 | -4.75 / 0.43 / -0.53 | -1.70 / -1.69 / -0.30 | -0.96 / -0.92 / 0.35 / 0.51 |
| 0.21/0.32 (kept) | -3.93 / 1.05 / 0.52 | -1.66 / -1.66 / -0.49 | -0.94 / -0.90 / 0.16 / 0.32 |
| 0.21/0.325 | -3.11 / 1.67 / 1.59 | -1.62 / -1.62 / -0.68 | -0.91 / -0.88 / -0.03 / 0.14 |
| 0.24/0.295 | 8.47 / 14.30 / 10.41 | -1.02 / -0.92 / -2.12 | -0.47 / -0.43 / -1.36 / |
| 0.27/0.295 | 24.76 / 30.35 / 25.72 | -0.12 / -0.07 / -3.63 | 0.23 / 0.21 / -2.80 / |

Over the ten fixed-seed samples at ff_hot, 0.32 um gives a pedestal of -3.12 to 8.64 mV and a
drift of -1.65 to 0.21 mV, and 0.325 um 9.72 mV and -1.82 mV at worst, so 0.32 um is kept. Its
first-row drift at tt, -0.94 mV, is now the worst of the three corners, against 0.93 mV at
ff_hot and -0.93 mV at tt before.

Scratch runs of the chain with the nominal circuit and ten mismatch samples at six more points
(ss with 85 C and 1.2 or 1.32 V, tt and ff with 85 C and 1.08 V, ss and ff with -20 C and 1.32 V,
commit c02940e) decided every row right, with the smallest 360 e- margin 15.9 mV and the largest 0
e- margin -7.2 mV, both at ff, 85 C and 1.08 V.

The sign-off run of commit c02940e met every row but enc_total (32.9 e- rms at ff_hot), with 0
wrong decisions at ss, 85 C and 1.08 V in the nominal run and all ten samples, the smallest 360 e-
margin there 18.3 mV (sample 8), and restore_recovery at 0.029 mV against 1 mV at ss_cold (2.17 mV
before). The fake-hit stretch row came to 8.6e-7 at ff_hot, since the model's offset there moved
from -1.44 to -1.87 mV and its total noise from 2.53 to 2.48 mV rms.

## CI time

The first CI run with the model and flow benches took 92 CPU minutes, against a budget of 75. The
frontend bench and the model bench's copy of it ran their 3 us wake-up at the 0.1 ns print step,
because ngspice takes the print step as the step ceiling, and the startup bench did the same at 0.2
ns. A ceiling of 0.5 ns in the frontend moved the pedestal at ss_cold by 1.15 mV, so the frontend
now uses 0.2 ns (the pedestal moved by at most 0.12 mV) and the startup bench 0.5 ns (0.013 mV at
ff_hot). The next CI run took 67 CPU minutes. The chain bench, which did not change, took 37% longer
than in a run of the day before, so the margin depends on the machine's speed on the day.

The frontend bench ran its 3 us wake-up before three rows, about 40 s a run. The ten mismatch
samples at ff_hot and the new planted fault would have added some 15 CPU minutes, so the bench now
starts from the operating point of the wake-up (bias on, PRE closed) and holds PRE for 300 ns. At
every corner its figures moved by at most 0.07 mV against the long wake-up, and a run takes about
15 s. CI on a clean clone of commit 0df6ed1 then took 79.1 CPU minutes against the budget of 90. CI on commit
0e8dbdb, with the replica-gated output clamp and the row at slow transistors, 85 C and 1.08 V,
took 53.1 CPU minutes. CI on commit d0deec6, which adds the chain at slow transistors, 85 C and
1.08 V with ten samples, took 42.1 CPU minutes, its runs being shorter on that day (the chain's
longest 65 s against 118 s).
