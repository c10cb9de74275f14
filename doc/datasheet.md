# PopHit pixel channel datasheet

PopHit is one pixel channel of a monolithic particle-tracking sensor on IHP SG13G2. It turns the
charge collected on a 4 fF N-well diode into a binary hit once per 100 ns row at a 100 MHz clock,
and it powers down between beam spills with a defined wake-up. A seed-pixel charge of 360 e- gives
a hit at every corner, and zero charge never does.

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

Each row is ten 10 ns cycles, k = 0 to 9, with edges on CLK rising. The feedback PMOS restores IN
and OUT in k = 0, so a row never depends on the hits before it. The clamp stores the baseline on
C_CL, and the two auto-zero steps store the discriminator's offsets. After the az release at 40 ns
the threshold is applied, the charge of a hit moves NC, and the StrongARM decides at 90 ns. HIT
carries that decision from the next row's first edge.

| k | Feedback gate | Clamp | az | thr | Strobe | Event |
|---|---|---|---|---|---|---|
| 0 | VSS (restore) | 1 | 1 | 0 | 0 | IN and OUT restored, stage 1's outputs equalised, HIT registers the last row |
| 1 | VFB | 1 | 1 | 0 | 0 | the gate is charged near OUT from the bias line |
| 2-3 | OUT (hold) | 0 | 1 | 0 | 0 | clamp release, stored by stage 2's auto-zero |
| 4 | OUT | 0 | 0 | 0 | 0 | az release |
| 5-8 | OUT | 0 | 0 | 1 | 0 | threshold applied at 50 ns |
| 9 | OUT | 0 | 0 | 1 | 1 | the StrongARM decides at 90 ns |

![Sequencer phases at the end of wake-up and over two rows](row_timing.png)

The timing diagram comes from the RTL in Icarus (tb/row_trace_tb.sv, drawn by
`make datasheet-plots`). The first row decides 1 and the second 0.

The threshold is set by the VTH pin. It is coupled onto NC through C_T, so the step at NC is VTH x
C_T / C_NC, about 73 mV per volt. At VTH = 0.18 V, which holds at every corner, the step is 13 mV
and the 50% point lies near 200 e-, midway between 0 and 360 e-.

PD is asynchronous. Its rise puts every phase in its power-down state at once, clears HIT and
READY, and gates CLK off inside the sequencer. A PD pulse of any length starts a full wake-up.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | Channel supply, 1.08 to 1.32 V; VSS is also the substrate |
| VDDD | supply | Sequencer supply, the same domain as VDD, within 50 mV of it |
| IN | analog | N-well side of the collection diode |
| IBIAS | analog input | 1 uA into the pin; the source must be off in power-down, when the pin is parked at VSS |
| VTH | analog input | Threshold voltage, DC, 0.18 V for every corner |
| CLK | input | 100 MHz clock |
| PD | input | Power-down, active high, asynchronous. It must be high while VDD and VDDD rise, and may fall only once both are in range |
| HIT | output | Decision of the last row, registered; 0 while READY is low |
| READY | output | High once the first decision after wake-up is registered |

## Characteristics

Every figure in this table comes from `signoff run signoff/pophit.toml` of 2026-12-21 at commit
abf3332, in CI on a clean clone, at tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C) and ff_hot (ff, 1.32 V, 85 C), with
fixed-seed mismatch samples at tt where a row asks for them. "Extracted" means that the bench ran
the discriminator core as extracted from its layout, with the other blocks as schematics. The
model's rows run the real-number model in Icarus with figures that the same bench measured on the
transistors at that corner. The sequencer's rows come from its RTL and from the stock OpenROAD flow.

| Row | Limit | Worst | At | Source | Status |
|---|---|---|---|---|---|
| decisions_typical, wrong decisions at tt, first row after wake-up included | 0 | 0 | tt | extracted | met |
| decisions, wrong decisions at VTH = 0.18 V | 0 | 0 | every corner | extracted | met |
| decisions_mismatch | 0 | 0 | 10 samples at tt | extracted | met |
| charge_gain at NC | at least 60 uV/e- | 69.4 uV/e- | ff_hot | extracted | met |
| wakeup, PD release to READY | at most 5 us | 3.115 us | every corner | extracted, sequencer in Icarus | met |
| offset_after_az, sigma | at most 1.5 mV | 0.712 mV | 30 samples at tt | extracted | met |
| offset_before_az, sigma | reported | 2.92 mV | 30 samples at tt | extracted | reported |
| noise, discriminator input-referred | at most 0.6 mV rms | 0.374 mV rms | ff_hot | extracted | met |
| noise_stretch | at most 0.3 mV rms | 0.374 mV rms | ff_hot | extracted | stretch, unmet |
| supply_step, threshold shift for 20 mV | at most 2 mV | 0.859 mV | ss_cold | extracted | met |
| average_current on VDD at 100 MHz | at most 24 uA | 22.3 uA | tt | extracted | met |
| powerdown_current on VDD | at most 200 nA | 65.3 nA | ff_hot | extracted | met |
| preamp_stability, phase margin | at least 60 deg | 83.1 deg | tt | schematic, extracted core as load | met |
| reset_stability, phase margin | at least 45 deg | 83.1 deg | tt | schematic, extracted core as load | met |
| autozero_stability, phase margin | at least 60 deg | 78.8 deg | ss_cold | schematic, the core's stage-2 loop rebuilt | met |
| startup, drift over the first row | at most 1 mV | 0.520 mV | tt | extracted | met |
| model_agreement, model's 50% threshold against the transistors' | at most 10 % | 5.73 % | ss_cold | model and extracted | met |
| fake_hit, per row at VTH = 0.18 V | at most 1e-6 | 1.19e-7 | ff_hot | model | stretch, met |
| logic_bench, failures of the sequencer's self-checking bench | 0 | 0 | | RTL with the model | met |
| logic_reset, unknown outputs after a power-up with PD high | 0 | 0 | | RTL with the model | met |
| flow_setup, worst of slow and fast with 5% derate | at least 0 ns | 0.676 ns | slow | routed sequencer | met |
| flow_hold, worst of slow and fast with 5% derate | at least 0 ns | 0.145 ns | fast | routed sequencer | met |
| flow_drc, routing and DRC violations | 0 | 0 | | routed sequencer | met |
| restore_pedestal (project row) | within 10 mV | 6.91 mV | ss_cold | extracted | met |
| zero_charge_drift (project row) | within 2 mV | -1.20 mV | tt | extracted | met |
| threshold_step (project row) | 10 to 16 mV | 13.2 mV | ss_cold | extracted | met |
| restore_recovery after 16400 e- (project row) | at most 1 mV at ss_cold | 1.15 mV | ss_cold | extracted | unmet, pending |

Every decision of the chain bench was right at every corner and in every mismatch sample. The
smallest margin at NC, from the az release to the strobe, is 9.2 mV for 360 e- and -10.2 mV for
0 e-, both at ff_hot, and a 360 e- row directly after 16400 e- keeps 14.1 mV at ss_cold. The
restore_recovery row is the one binding figure still missed: after a 16400 e- row, OUT ends the
restore 1.15 mV from its quiet-row level at ss_cold, against 1 mV. The next row still decides
right, and the design notes record six attempts.

## Noise and threshold

The noise at NC decides how steep the S-curve is and how often a row without charge gives a hit.
The model bench sums it at each corner: the discriminator's own input noise with its sampled kT/C
and the clamp's kT/C, the preamplifier's output noise at NC weighted by the double sampling between
the az release and the strobe (50 ns), and the residue of the restore that the clamp does not
cancel. All parts are .noise estimates. The preamplifier's equivalent noise charge is its part
divided by the charge gain at NC.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Charge gain at NC (uV/e-) | 80.5 | 84.6 | 69.4 |
| Threshold step at NC for 0.18 V (mV) | 13.1 | 13.2 | 12.8 |
| Model offset at NC: drift and trip (mV) | -2.43 | -3.53 | -1.04 |
| Preamplifier over the window (mV rms) | 2.03 | 0.76 | 2.47 |
| Discriminator with sampled kT/C (mV rms) | 0.31 | 0.26 | 0.37 |
| Restore residue (mV rms) | 0.20 | 0.28 | 0.96 |
| Total at NC (mV rms) | 2.07 | 0.85 | 2.68 |
| Preamplifier ENC (e- rms) | 25.2 | 9.0 | 35.6 |
| 50% threshold, transistors (e-) | 200.0 | 210.6 | 208.5 |
| 50% threshold, model (e-) | 194.5 | 198.5 | 201.6 |
| Model against transistors | -2.8% | -5.7% | -3.3% |
| Fake hits per row at 0.18 V | 2.7e-14 | 3e-87 | 1.2e-7 |

These figures come from the model bench in the same sign-off run. `make enc` records the ENC alone
in records/enc.toml, with the same values to three digits. Between 1 and 10 MHz the preamplifier's noise comes
mostly from its VBPL mirror and its load device, and it is ten times lower at ss_cold. The fake-hit
figure at ff_hot keeps less than a decade of margin to 1e-6, so VTH should not be lowered much below
0.18 V without cutting that noise.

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
(records/arrival_sweep.toml, schematic blocks with the extracted core).

| Corner | 360 e- decided for arrivals | Live window | 90% of the signal at NC for arrivals |
|---|---|---|---|
| tt | 25 to 70 ns | 45 ns | 38.1 to 73.6 ns |
| ss_cold | 22.5 to 67.5 ns | 45 ns | 38.2 to 74.3 ns |
| ff_hot | 27.5 to 70 ns | 42.5 ns | 39.8 to 75.3 ns |

Arrival times count from the start of the row (restore at 0 ns, az release at 40 ns, strobe at
90 ns) to the start of the 5 ns pulse. A hit of 360 e- needs only a little more than half of its
signal to pass the threshold, so its window is wider than the span where the signal arrives whole.

The window opens before the az release, because stage 1 is still settling from a hit late in the
auto-zero when stage 2's auto-zero opens. It closes about 20 ns before the strobe, where the stages
have not followed the hit yet. The remaining 55 ns or so of each row are dead time for a lone
channel. The model counts all charge from the az release to the strobe, so it describes a hit that
arrives in the middle of the window.

## Sequencer

The sequencer (rtl/sequencer.sv) goes through the stock OpenROAD flow on sg13g2_stdcell with
`make flow`, at 100 MHz. It has 122 cells, 21 of them flip-flops, on a core of 4257 um2. The
routed design is timed with OpenSTA at the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C)
Liberty corner, one at a time, each with a 5% derate and its extracted wires scaled by 11% up at
slow and down at fast. The detailed router and the kit's KLayout DRC deck find no violation.

The slacks below come from the flow bench of the same CI run.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack (ns) | 0.676 | 1.347 |
| Hold slack (ns) | 0.231 | 0.145 |

The setup slack is small because the constraints ask every phase output to settle within 2 ns of
its clock edge, which keeps the phases in step at the channel's drivers.

The current rows of the table are the channel's VDD pin. The sequencer runs from VDDD, and a
column would share it as it shares the bias. Its current comes from a transistor-level run of the
routed gate netlist with the kit's cell SPICE and each net's extracted capacitance, checked cycle by
cycle against the RTL (`make sequencer-current`, records/sequencer_current.toml).

| VDDD current | tt (1.2 V, 27 C) | ff_hot (1.32 V, 85 C) |
|---|---|---|
| Rows at 100 MHz | 79.6 uA | 98.0 uA |
| Wake-up, PD released to the first row | 74.5 uA | 91.8 uA |
| Power-down with CLK running | 0.57 uA | 1.66 uA |

The sequencer draws about 3.6 times the channel's own 22.3 uA, mostly in its clock tree and 21
flip-flops. In power-down the clock gate's input stage still toggles with CLK. A column must budget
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
at NC,

    margin = gain x Q_window - threshold_mv_per_v x VTH + offset + noise x N(0, 1),

where Q_window is the charge collected between the az release and the strobe, and DEC is its sign.
A strobe outside the compare phase gives DEC unknown. The figures come as plusargs (+gain_uv_per_e,
+threshold_mv_per_v, +offset_mv, +noise_mv, +seed), with no defaults. The model bench writes them
for each corner it runs, and `make model-args` writes the typical corner's to model/pophit_tt.args,
which the sequencer's logic bench reads.

## Open items

signoff/pending lists what is not met, with its reason:

- restore_recovery, 1.15 mV at ss_cold against 1 mV, as above.
- noise_stretch, 0.374 mV rms at ff_hot against the stretch limit of 0.3 mV. A longer stage-1 load
  with a wider input pair reached 0.297 mV on the schematic core, but cut the charge gain at ff_hot
  by 13%, and it would need the core redrawn.
