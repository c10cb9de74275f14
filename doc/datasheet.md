# PopHit pixel channel datasheet

PopHit is one pixel channel of a monolithic particle-tracking sensor on IHP SG13G2. It turns the
charge collected on a 4 fF N-well diode into a binary hit once per 100 ns row at a 100 MHz clock,
and it powers down between beam spills with a defined wake-up. A seed-pixel charge of 360 e- that
arrives within the row's live window (see Live window) gives a hit at every corner, and zero charge
never does.

The channel has a common-source preamplifier whose PMOS feedback restores it at the start of every
row and then holds still, a clamp that performs in-pixel double sampling, a two-stage auto-zeroed
discriminator (output offset storage, then input offset storage) with a StrongARM latch, a bias
mirror, and a SystemVerilog sequencer that runs the wake-up and the row phases and registers the
decision.

```
  IN --> preamp --OUT--> C_CL --NC--+--> stage 1 --> C1 (OOS) --> stage 2 (IOS) --> StrongARM --DEC--+
        ^ pre, restore              |                                                ^ strobe         |
        |                VTH -- C_T +     NR -- C_R (reference side)                                  v
  IBIAS --> bias (mirror, VREF, VFB)      clamp: NC, NR to VREF        CLK, PD --> sequencer --> HIT, READY
```

## Operation

We hold PD high while VDD and VDDD rise. The channel has no power-on reset of its own, so the
column's periphery, which also owns the bias current, must keep PD high until both supplies are in
range. When PD falls, two flip-flops synchronise the release, the bias comes up, and PRE holds the
preamplifier for 300 cycles while the bias and the preamplifier's slow loop settle. Rows then run
back to back, and READY rises with the first registered decision, 3.12 us after the release.

Each row is ten 10 ns cycles, k = 0 to 9. Every phase changes on a rising edge of CLK except
RESTORE, which rises on the falling edge in k = 9, after the strobe, and falls with k = 1. The
feedback PMOS restores IN and OUT from then to the end of k = 0, so a row never depends on the hits
before it, a saturating one included. The clamp stores the baseline on C_CL, and the two auto-zero
steps store the discriminator's offsets. After the az release at 40 ns the threshold is applied, the
charge of a hit moves NC, and the StrongARM decides at 90 ns. HIT carries that decision from the
next row's first edge.

| k | Feedback gate | Clamp | az | thr | Strobe | Event |
|---|---|---|---|---|---|---|
| 0 | VSS (restore) | 1 | 1 | 0 | 0 | IN and OUT restored, stage 1's outputs equalised, HIT registers the last row |
| 1 | VFB | 1 | 1 | 0 | 0 | the gate is charged near OUT from the bias line |
| 2-3 | OUT (hold) | 0 | 1 | 0 | 0 | clamp release, stored by stage 2's auto-zero |
| 4 | OUT | 0 | 0 | 0 | 0 | az release |
| 5-8 | OUT | 0 | 0 | 1 | 0 | threshold applied at 50 ns |
| 9 | OUT, then VSS from 95 ns | 0 | 0 | 1 | 1 | the StrongARM decides at 90 ns, and the next restore starts at 95 ns |

![Sequencer phases at the end of wake-up and over two rows](row_timing.png)

The timing diagram comes from the RTL in Icarus (tb/row_trace_tb.sv, drawn by
`make datasheet-plots`). The first row decides 1 and the second 0.

The threshold is set by the VTH pin. It is coupled onto NC through C_T, so the step at NC is VTH x
C_T / C_NC, about 72 mV per volt, and the discriminator sees about 62 mV per volt on NC - NR. At VTH
= 0.17 V, which holds at every corner, the step at NC is 12 mV and the transistors' 50% point lies at
182, 208 and 166 e- at tt, ss_cold and ff_hot, near the middle of 0 and 360 e- at every corner.

PD is asynchronous. Its rise puts every phase in its power-down state at once, clears HIT and
READY, and gates CLK off inside the sequencer. A PD pulse of any length starts a full wake-up.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | Channel supply, 1.08 to 1.32 V; VSS is also the substrate |
| VDDD | supply | Sequencer supply, the same domain as VDD, within 50 mV of it |
| IN | analog | N-well side of the collection diode |
| IBIAS | analog input | 1 uA into the pin; the source must be off in power-down, when the pin is parked at VSS |
| VTH | analog input | Threshold voltage, DC, 0.17 V for every corner; a switched load, see below |
| CLK | input | 100 MHz clock. RESTORE starts at its falling edge in k = 9, so its high time sets how long after the strobe the restore begins (5 ns at 50% duty) |
| PD | input | Power-down, active high, asynchronous. It must be high while VDD and VDDD rise, and may fall only once both are in range |
| HIT | output | Decision of the last row, registered; 0 while READY is low |
| READY | output | High once the first decision after wake-up is registered |

## Characteristics

Every figure in this table comes from `signoff run signoff/pophit.toml` of 2026-12-21 on commit
9b16467, at tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C) and ff_hot (ff, 1.32 V, 85 C), with
fixed-seed mismatch samples at tt where a row asks for them and at ff_hot for the restore's two
mismatch rows, and once more at slow transistors, 85 C and 1.08 V with slow passives and 10 pA of
sensor leakage for the project rows charge_gain_slow_hot, decisions_slow_hot and
decisions_slow_hot_mismatch (ten samples). "Extracted" means that the bench ran the discriminator
core as extracted from its layout, with the other blocks as schematics. The model's rows run the
real-number model in Icarus with figures that the same bench measured on the transistors at that
corner. The sequencer's rows come from its RTL and from the stock OpenROAD flow. Rows marked as
project rows are the project's own budgets beside the specification's.

| Row | Limit | Worst | At | Source | Status |
|---|---|---|---|---|---|
| decisions_typical, wrong decisions at tt, first row after wake-up included | 0 | 0 | tt | extracted | met |
| decisions, wrong decisions at VTH = 0.17 V | 0 | 0 | every corner | extracted | met |
| decisions_mismatch | 0 | 0 | 10 samples at tt | extracted | met |
| charge_gain on NC - NR | at least 60 uV/e- | 75.4 uV/e- | ff_hot | extracted | met |
| wakeup, PD release to READY | at most 5 us | 3.115 us | every corner | extracted, sequencer in Icarus | met |
| offset_after_az, sigma | at most 1.5 mV | 0.712 mV | 30 samples at tt | extracted | met |
| offset_before_az, sigma | reported | 2.92 mV | 30 samples at tt | extracted | reported |
| noise, discriminator input-referred | at most 0.6 mV rms | 0.374 mV rms | ff_hot | extracted | met |
| noise_stretch | at most 0.3 mV rms | 0.374 mV rms | ff_hot | extracted | stretch, unmet |
| supply_step, threshold shift for 20 mV | at most 2 mV | 0.87 mV | ss_cold | extracted | met |
| average_current on VDD at 100 MHz | at most 24 uA | 22.5 uA | tt | extracted | met |
| powerdown_current on VDD | at most 200 nA | 71.2 nA | ff_hot | extracted | met |
| preamp_stability, phase margin | at least 60 deg | 86.1 deg | tt | schematic, extracted core as load | met |
| reset_stability, phase margin | at least 45 deg | 86.1 deg | tt | schematic, extracted core as load | met |
| autozero_stability, phase margin | at least 60 deg | 78.8 deg | ss_cold | schematic, the core's stage-2 loop rebuilt | met |
| startup, drift over the first row | at most 1 mV | 0.935 mV | tt | extracted | met |
| model_agreement, model's 50% threshold against the transistors' | at most 10 % | 6.32 % | ss_cold | model and extracted | met |
| fake_hit, per row at VTH = 0.17 V | at most 1e-6 | 8.6e-7 | ff_hot | model | stretch, met |
| logic_bench, failures of the sequencer's self-checking bench | 0 | 0 | | RTL with the model | met |
| logic_reset, unknown outputs after a power-up with PD high | 0 | 0 | | RTL with the model | met |
| flow_setup, worst of slow and fast with 5% derate | at least 0 ns | 0.700 ns | slow | routed sequencer | met |
| flow_hold, worst of slow and fast with 5% derate | at least 0 ns | 0.145 ns | fast | routed sequencer | met |
| flow_drc, routing and DRC violations | 0 | 0 | | routed sequencer | met |
| restore_pedestal (project row) | within 10 mV | -3.93 mV | tt | extracted | met |
| restore_pedestal_mismatch (project row) | within 10 mV | 8.64 mV | 10 samples at ff_hot | extracted | met |
| zero_charge_drift (project row) | within 2 mV | -1.66 mV | tt | extracted | met |
| zero_charge_drift_mismatch (project row) | within 2 mV | -1.65 mV | 10 samples at ff_hot | extracted | met |
| charge_gain_slow_hot on NC - NR (project row) | at least 60 uV/e- | 87.9 uV/e- | ss, 85 C, 1.08 V | extracted | met |
| decisions_slow_hot, wrong decisions (project row) | 0 | 0 | ss, 85 C, 1.08 V | extracted | met |
| decisions_slow_hot_mismatch (project row) | 0 | 0 | 10 samples at ss, 85 C, 1.08 V | extracted | met |
| threshold_step at NC (project row) | 10 to 16 mV | 11.6 mV | ff_hot | extracted | met |
| vth_charge, charge from VTH against NT's own (project row) | at most 1.1 | 0.95 | ss_cold | extracted | met |
| threshold_switch_gap, break before make (project row) | at least 0 ps | 35.1 ps | ff_hot | extracted | met |
| hold_point_model, OUT in hold against restore (project row) | within 5 mV | 2.59 mV | ff_hot | extracted | met |
| hold_point_loops, OUT in hold against restore (project row) | within 5 mV | 2.59 mV | ff_hot | schematic, extracted core as load | met |
| enc_total on NC - NR (project row) | at most 15 e- rms | 32.9 e- rms | ff_hot | extracted | unmet, pending |
| restore_recovery after 16400 e- (project row) | at most 1 mV at ss_cold | 0.029 mV | ss_cold | extracted | met |

Every decision of the chain bench, whose charge arrives at 55 ns of the row, within the live window,
was right at every corner and in every mismatch sample. The smallest margin on NC - NR, from the az
release to the strobe, is 16.1 mV for 360 e- and -9.5 mV for 0 e-, both at ff_hot. After a 16400 e-
row, OUT ends the restore within 0.03, 0.24 and 0.43 mV of its quiet-row level at ss_cold, tt and
ff_hot. One project row is missed: the front end's noise as a charge is 32.9 e- rms at ff_hot
against 15 (below). The design notes record the attempts.

The specification's ranges also meet at slow transistors, 85 C and 1.08 V, which no sign-off corner
runs, and where the restore is slowest against the highest saturated OUT. Three project rows hold
that point in the sign-off run above, with slow passives and 10 pA of sensor leakage: the gain on
NC - NR is 87.9 uV/e- (charge_gain_slow_hot), and the chain decides every row right in the nominal
circuit and in ten mismatch samples (decisions_slow_hot and decisions_slow_hot_mismatch), the 360
e- rows directly after 16400 e- and after 1640 e- included. There the smallest 360 e- margin is
18.3 mV, OUT ends the restore after 16400 e- within 0.21 mV of its quiet-row level, and the whole
channel's gain is 85.9 to 87.4 uV/e-. Runs of the chain outside the sign-off, each with the nominal
circuit and ten mismatch samples (`signoff sim signoff/pophit.toml chain --samples 10` with the
corner and `--at` settings of each point, commit c02940e), at ss with 85 C and 1.2 or 1.32 V, at tt
and ff with 85 C and 1.08 V, and at ss and ff with -20 C and 1.32 V, also decide every row right.
Their smallest 360 e- margin is 15.9 mV and their largest 0 e- margin -7.2 mV, both at ff, 85 C and
1.08 V.

## Noise and threshold

The noise on NC - NR decides how steep the S-curve is and how often a row without charge gives a
hit. The model bench sums it at each corner from the circuit's own hold point, which an inductor
open at every analysed frequency finds (OUT in hold lies within 2.6 mV of its restore level at
every corner): the discriminator's own input noise with its sampled kT/C and the clamp's kT/C, the
front end's output noise on NC - NR weighted by the double sampling between the az release and the
strobe (50 ns), and the residue of the restore that the clamp does not cancel. All parts are .noise
estimates. The noise charge (enc_total) is the total divided by the charge gain on NC - NR.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Charge gain on NC - NR (uV/e-) | 89.2 | 94.8 | 75.4 |
| Charge gain at NC alone (uV/e-) | 101.8 | 107.8 | 86.6 |
| Share of NC's step that NR follows | 12.4% | 12.1% | 13.0% |
| Threshold step on NC - NR for 0.17 V (mV) | 10.6 | 10.6 | 10.0 |
| Model offset on NC - NR: drift and trip (mV) | -5.00 | -7.78 | -1.87 |
| Front end over the window (mV rms) | 1.59 | 1.46 | 2.11 |
| Discriminator with sampled kT/C (mV rms) | 0.31 | 0.26 | 0.37 |
| Restore residue (mV rms) | 0.26 | 0.16 | 1.23 |
| Total on NC - NR (mV rms) | 1.64 | 1.49 | 2.48 |
| Front end's ENC (e- rms) | 17.8 | 15.4 | 28.0 |
| enc_total, all parts (e- rms) | 18.4 | 15.7 | 32.9 |
| 50% threshold, transistors (e-) | 181.8 | 207.8 | 165.6 |
| 50% threshold, model (e-) | 176.5 | 194.6 | 159.1 |
| Model against transistors | -2.9% | -6.3% | -3.9% |
| Fake hits per row at 0.17 V | 7.8e-22 | 3.0e-35 | 8.6e-7 |

These figures come from the model bench and the frontend bench in the sign-off run of the table
above. `make enc` records the front end's ENC alone in records/enc.toml. enc_total misses its
project limit of 15 e- rms at every corner. At ff_hot the fake-hit figure, 8.6e-7, lies just below
its stretch limit of 1e-6. The earlier ss_cold figures (9 e- and 3e-87 fake hits) came from a hold
point on the output clamp and were not the circuit's.

`make noise-breakdown` splits the front end's part by device group (records/noise_breakdown.toml,
commit 9b16467). Each device's .noise spectrum is weighted by the double sampling, and the groups
add in power to the total.

| Group, mV rms on NC - NR | tt | ss_cold | ff_hot |
|---|---|---|---|
| Input device | 0.87 | 0.81 | 0.93 |
| Load and cascode | 1.12 | 1.03 | 1.24 |
| Bias block (lines and mirrors) | 0.38 | 0.34 | 0.42 |
| Feedback PMOS and dummy | 0.16 | 0.04 | 1.21 |
| Threshold switches | 0.21 | 0.20 | 0.22 |
| Clamp | 0.03 | 0.03 | 0.03 |
| Discriminator devices in hold | 0.52 | 0.47 | 0.59 |
| Other | 0.14 | 0.14 | 0.15 |
| Total | 1.59 | 1.46 | 2.11 |

The load is the largest part at tt and ss_cold, even in strong inversion, and the feedback PMOS's
channel at Vsg = 0, which carries about 250 pA at ff_hot, joins it there. A quieter front end needs
a hold that conducts less at ff_hot without slowing the restore at ss_cold, and more current or
input area for the load and the input device.

### VTH source

VTH is a switched load. At the k = 0 edge each channel's NT node rises from VSS to VTH and draws
1.66 to 2.04 fC from the pin (frontend bench, vth_charge_fc at ff_hot and ss_cold). That is 0.90
to 0.95 times what NT's own capacitance of 10.8 to 12.6 fF takes for its swing (row vth_charge,
at most 1.1). The threshold switches break before they make, by 35 to 197 ps, so no crowbar charge
adds to it. A column of 512 channels draws about 0.8 to 1.0 pC at that edge
into about 6.4 pF of NT nodes, and the threshold is NT's level when the az release opens the
window 40 ns later. To settle within 1% of 0.17 V by then, a hand calculation from these figures
asks for a source of at most about 1.3 kohm with no line capacitance, and about 0.9 kohm with 5 pF
of line, line resistance included. The benches feed one channel through 5 to 10 kohm, which one
channel's 2 fC does not disturb.

![Model S-curves at each corner](model_scurves.png)

![Fake-hit probability against VTH](model_fake_hits.png)

![Charge gain over corners](gain_corners.png)

The S-curves run 1000 rows at each charge with a fixed seed. The dotted lines mark the transistors'
50% points, bisected in the third row after the operating point (the first row trips about 7%
higher at tt, because the preamplifier is still settling from its DC level there). Fake hits are
computed from the model's Gaussian noise and were checked against counts of the model in Icarus at
two lower thresholds. The plots come from the same sign-off run and are drawn by
`make datasheet-plots`.

## Live window

A hit counts fully only if its charge arrives within the live window of the row. `make
arrival-sweep` moves a 360 e- hit, collected over 5 ns, across one row in 2.5 ns steps
(records/arrival_sweep.toml, commit 9b16467, schematic blocks with the extracted core).

| Corner | 360 e- decided for arrivals | Live window | 90% of the signal on NC - NR for arrivals |
|---|---|---|---|
| tt | 20 to 70 ns | 50 ns | 37.5 to 69.1 ns |
| ss_cold | 17.5 to 65 ns | 47.5 ns | 37.7 to 70.1 ns |
| ff_hot | 25 to 72.5 ns | 47.5 ns | 39.5 to 72.6 ns |

Arrival times count from the start of the row (restore at 0 ns, az release at 40 ns, strobe at
90 ns) to the start of the 5 ns pulse. A hit of 360 e- needs only a little more than half of its
signal to pass the threshold, so its window is wider than the span where the signal arrives whole.

A lone channel therefore reports only about 48 to 50% of 360 e- hits that arrive at random times in
a spill, at every corner. The rest of each row is dead time, because every row restores the
preamplifier from the falling edge in k = 9 to the end of k = 0 and stores the baseline and the
offsets until the az release, so a hit that
arrives then is lost, in a column too. The window opens before the az release, because stage 1 is
still settling from a hit late in the auto-zero when stage 2's auto-zero opens, and it closes about
20 ns before the strobe, where the stages have not followed the hit yet. The model counts all charge
from the az release to the strobe, so it describes a hit that arrives in the middle of the window.

## Sequencer

The sequencer (rtl/sequencer.sv) goes through the stock OpenROAD flow on sg13g2_stdcell with `make
flow`, at 100 MHz. It has 120 cells, 21 of them flip-flops and one a latch, on a core of 4226 um2.
The routed design is timed with OpenSTA at the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C)
Liberty corner, one at a time, each with a 5% derate and its extracted wires scaled by 11% up at
slow and down at fast. The detailed router and the kit's KLayout DRC deck find no violation.

The slacks below come from the flow bench of the same CI run.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack (ns) | 0.700 | 1.360 |
| Hold slack (ns) | 0.206 | 0.145 |

The setup slack is small because the constraints ask every phase output to settle within 2 ns of
its clock edge, which keeps the phases in step at the channel's drivers. RESTORE rises at a
falling edge, from the latch that is open while the gated clock is low, so its budget counts back
from the falling edge.

The current rows of the table are the channel's VDD pin. The sequencer runs from VDDD, and a
column would share it as it shares the bias. Its current comes from a transistor-level run of the
routed gate netlist with the kit's cell SPICE and each net's extracted capacitance, checked cycle by
cycle against the RTL (`make sequencer-current`, records/sequencer_current.toml).

| VDDD current | tt (1.2 V, 27 C) | ff_hot (1.32 V, 85 C) |
|---|---|---|
| Rows at 100 MHz | 84.2 uA | 99.5 uA |
| Wake-up, PD released to the first row | 76.4 uA | 90.8 uA |
| Power-down with CLK running | 0.56 uA | 1.65 uA |

The sequencer draws about 3.7 times the channel's own 22.5 uA, mostly in its clock tree, 21
flip-flops and the latch. In power-down the clock gate's input stage still toggles with CLK. A column must budget
both on VDDD.

## Layout

![Drawn discriminator core](disc_core_layout.png)

The discriminator core is drawn by layout/disc_core.py from the kit's PCells, with C1+ and C1- as
four units each in a common-centroid array inside a ring of dummy units. It is 55.6 by 76.8 um, and
`signoff run signoff/pophit_core.toml` finds it DRC clean with LVS matching. The other blocks are
not drawn yet, and their wiring is estimated.

## Model

model/pophit_channel.sv is a real-number model of one channel with the transistor channel's phase
ports, so the sequencer drives it unchanged. IN is the cumulative charge collected on the diode in
electrons (`in_charge_e`), and VTH is a real voltage. At each strobe the model computes the margin
on NC - NR,

    margin = gain x Q_window - threshold_mv_per_v x VTH + offset + noise x N(0, 1),

where Q_window is the charge collected between the az release and the strobe, and DEC is its sign.
A strobe outside the compare phase gives DEC unknown. The figures come as plusargs (+gain_uv_per_e,
+threshold_mv_per_v, +offset_mv, +noise_mv, +seed), with no defaults. The model bench writes them
for each corner it runs, and `make model-args` writes the typical corner's to model/pophit_tt.args,
which the sequencer's logic bench reads.

## Open items

signoff/pending lists what is not met, with its reason:

- enc_total, 18.4, 15.7 and 32.9 e- rms at tt, ss_cold and ff_hot against 15, as above.
- noise_stretch, 0.374 mV rms at ff_hot against the stretch limit of 0.3 mV. The design notes record
  seven attempts on stage 1, with and without neutralisation of NR's coupling to its tail.

The crossing runs (`make crossings`, doc/crossings.md) meet every row that holds at their points.
