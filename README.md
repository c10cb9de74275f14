# PopHit

PopHit is a pixel channel for a monolithic particle-tracking sensor on IHP SG13G2. It turns the
charge collected on a 4 fF N-well diode into a binary hit once per 100 ns row at a 100 MHz clock,
and powers down between beam spills with a defined wake-up. A common-source preamplifier drives a
clamp that performs in-pixel double sampling. Its PMOS feedback restores it at the start of every
row and holds still for the rest of it, so a row never depends on the hits before it. The
threshold is injected as charge from the VTH pin, and a two-stage auto-zeroed discriminator
(output offset storage, then input offset storage) with a StrongARM latch decides at the end of
every row. A SystemVerilog sequencer runs the wake-up and the row phases and registers the
decision. The datasheet, doc/datasheet.md, describes the channel for a user of the IP.

```
  IN --> preamp --OUT--> C_CL --NC--+--> stage 1 --> C1 (OOS) --> stage 2 (IOS) --> StrongARM --DEC--+
        ^ pre, restore              |                                                ^ strobe         |
        |                VTH -- C_T +     NR -- C_R (reference side)                                  v
  IBIAS --> bias (mirror, VREF, VFB)      clamp: NC, NR to VREF        CLK, PD --> sequencer --> HIT, READY
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | Channel supply, 1.08 to 1.32 V; VSS is also the substrate |
| VDDD | supply | Sequencer supply, the same domain as VDD, within 50 mV of it |
| IN | analog | N-well side of the collection diode |
| IBIAS | analog input | 1 uA into the pin; the source must be off in power-down, when the pin is parked at VSS |
| VTH | analog input | Threshold voltage, DC, 0.17 V for every corner (a 12 mV step at NC); about 2 fC a row at the k = 0 edge, so a column needs a source of about 1 kohm or less |
| CLK | input | 100 MHz clock. RESTORE starts at its falling edge in k = 9, so its high time sets how long after the strobe the restore begins (5 ns at 50% duty) |
| PD | input | Power-down, active high, asynchronous. It must be high while VDD and VDDD rise, and may fall only once both are in range, because the channel has no power-on reset of its own |
| HIT | output | Decision of the last row, registered; 0 while READY is low |
| READY | output | High once the first decision after wake-up is registered |

## Row timing

A row is ten 10 ns cycles, k = 0 to 9. Every phase changes on a rising edge of CLK except RESTORE,
which rises on the falling edge in k = 9, after the strobe, and falls with k = 1. PD's fall is
synchronised by two flip-flops, bias_en rises, and the first row starts 300 cycles later, with PRE
holding the preamplifier until then. READY rises with the first registered decision, 3.12 us after
the release.

| k | Feedback gate | Clamp | az | thr | Strobe | Event |
|---|---|---|---|---|---|---|
| 0 | VSS (restore) | 1 | 1 | 0 | 0 | IN and OUT restored, stage 1's outputs equalised, HIT registers the last row |
| 1 | VFB | 1 | 1 | 0 | 0 | the gate is charged near OUT from the bias line |
| 2-3 | OUT (hold) | 0 | 1 | 0 | 0 | clamp release, stored by stage 2's auto-zero |
| 4 | OUT | 0 | 0 | 0 | 0 | az release, the window opens |
| 5-8 | OUT | 0 | 0 | 1 | 0 | threshold applied at 50 ns; the benches inject charge from 55 to 60 ns |
| 9 | OUT, then VSS from 95 ns | 0 | 0 | 1 | 1 | the StrongARM decides at 90 ns, and the next restore starts at 95 ns |

## Results

Every figure below comes from `signoff run signoff/pophit.toml` on commit 9b16467 and `signoff run
signoff/pophit_core.toml` on commit 3492fd4 (the drawn core has not changed since, and its schematic
only in a comment), both on 2026-12-21, at tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C) and ff_hot
(ff, 1.32 V, 85 C), with fixed-seed mismatch samples where a row asks for them (at tt, and at ff_hot
for the restore's two mismatch rows). The project rows charge_gain_slow_hot, decisions_slow_hot and
decisions_slow_hot_mismatch run the frontend and chain benches once more at slow transistors, 85 C
and 1.08 V with slow passives and 10 pA of leakage, the last with ten samples. The CI run on a clean
clone of the final commit gave the same figures. The discriminator core is simulated as extracted
from its layout in every bench that includes it, and the other blocks as schematics. The model's
rows run the real-number model with the figures that the same bench measured at that corner. The
channel's verdict is SIGNOFF OPEN, because enc_total is unmet and listed in `signoff/pending`. The
datasheet gives the source of each figure and the per-corner detail.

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
| pophit_core: DRC, LVS, extraction | 0 errors, match | 0, match | | layout | met |
| pophit_core: noise on the extracted core | at most 0.6 mV rms | 0.374 mV rms | ff_hot | extracted | met |

The gain on NC - NR is 89.2, 94.8 and 75.4 uV/e- at tt, ss_cold and ff_hot (101.8, 107.8 and 86.6 at
NC alone, with NR following NC by 12 to 13%), and 87.9 uV/e- at slow transistors, 85 C and 1.08 V.
The front end's noise as a charge (enc_total) is 18.4, 15.7 and 32.9 e- rms, from the circuit's own
hold point. At VTH = 0.17 V the transistors' 50% point is 182, 208 and 166 e-, near the middle of 0
and 360 e- at every corner. The chain's smallest margin is 16.1 mV for 360 e- and -9.5 mV for 0 e-
(both ff_hot), measured on NC - NR from the az release to the strobe. At slow transistors, 85 C and
1.08 V, which no sign-off corner runs, the rows decisions_slow_hot and decisions_slow_hot_mismatch
find every decision right in the nominal circuit and in ten mismatch samples, the 360 e- rows
directly after 16400 e- and after 1640 e- included. All five planted faults are caught: C_T at ten
times its area, the dummy driven in step with the feedback PMOS, the threshold switches' drives
overlapping, a C1+ unit wired as C1- (layout) and the strobe decoded one cycle late (logic). The
drawn core is 55.6 by 76.8 um. `signoff/pending` lists everything that is not met, with its reason.

CI on a clean clone of commit d0deec6 with an empty HOME (`.ci/run`, set-up, build, tests and both
sign-off runs) took 6 min 7 s of wall time and 42.1 CPU minutes (2525 s of user and system time) on
8 cores, as `/usr/bin/time` measured it, within the budget of 90 CPU minutes. It ended with SIGNOFF
OPEN for pophit and SIGNOFF PASS for pophit_core, with every figure equal to the table above. The
chain bench now also runs at slow transistors, 85 C and 1.08 V with ten samples. Earlier runs of
fewer benches took up to 79 CPU minutes, and the same runs varied by up to 37% in time between days
(the chain's longest run took 118 s in the CI run of commit 0e8dbdb and 65 s here), so the margin is
smaller than it looks. Each ngspice run is one thread on a core of its own, so the time of a run,
taken from the stamps of its log files by `tools/bench_times.py`, stands for its CPU time. In that
run:

| Bench | Runs | CPU s | Longest run s |
|---|---|---|---|
| chain | 24 | 1426 | 65 |
| model | 3 | 263 | 90 |
| offset | 30 | 228 | 9 |
| supply | 3 | 198 | 70 |
| flow | 1 | 100 | 100 |
| frontend | 14 | 88 | 7 |
| startup | 3 | 58 | 20 |
| loops | 3 | 51 | 22 |
| noise | 3 | 6 | 2 |
| powerdown | 1 | 2 | 2 |
| logic | 1 | 1 | 1 |
| all | 86 | 2422 | |

The flow bench runs OpenROAD with two threads, so its figure is wall time. The frontend bench now
starts from the operating point of the wake-up rather than simulating 3 us of it, which made its
ten mismatch samples at ff_hot affordable. The planted faults took 15 s of wall time and the drawn
core's configuration about 7 s more.

Records too long for CI are make targets, and their results are committed:

| Target | Run | Record |
|---|---|---|
| `make crossings` | every bench once at six crossings of the specification's ranges, beside ss_cold | doc/crossings.md |
| `make record-rows` | a seeded random sequence of 200 rows through the whole channel at each corner | doc/rows_record.md |
| `make arrival-sweep` | a 360 e- hit swept in arrival time across one row at each corner | records/arrival_sweep.toml |
| `make enc` | the preamplifier's equivalent noise charge from .noise at each corner | records/enc.toml |
| `make noise-breakdown` | the noise on NC - NR over the window, split by device group, at each corner | records/noise_breakdown.toml |
| `make sequencer-current` | the routed sequencer at transistor level at tt and ff_hot, rows and power-down | records/sequencer_current.toml |
| `make model-args` | the model bench at tt, whose figures the logic bench gives the model | model/pophit_tt.args |

`make flow` runs the sequencer through the stock OpenROAD flow alone, and `make datasheet-plots`
draws the datasheet's plots from the last sign-off run.

## Set-up and use

The project runs on a machine of its kind: Debian with the IHP SG13G2 kit under `$PDK_ROOT`, and
ngspice, Icarus Verilog, KLayout (with its Python module in `$PYTHON_EXE`), Magic, Netgen, Yosys,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and signoff installed. Each target does its own set-up (the Python packages of
requirements.txt, the sequencer for ngspice's d_cosim, the gm/ID tables and the core's layout), so
a fresh clone needs two commands. The main job runs the whole channel at the typical corner,
sequencer included, and prints its decisions:

```
make run
```

The tests (the sequencer's testbench and the Python tests):

```
make test
```

`make setup` and `make all` do the set-up and the build alone.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines. `signoff run
signoff/pophit.toml` runs every bench at the typical, slow-cold and fast-hot corners and the
mismatch samples, and holds each figure to the specification. `signoff run
signoff/pophit_core.toml` judges the drawn discriminator core alone: DRC, LVS, extraction and its
noise row. The last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending` with its reason. CI (`.ci/run`) checks
the machine's tools, builds everything, runs the tests, then `signoff run` on every configuration
in `signoff/`, and prints the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block |
| benches/ | ngspice decks and command benches, one a group of rows, the model bench and the logic bench |
| rtl/ | the sequencer |
| model/ | the real-number model of the channel, and its typical plusargs generated by `make model-args` |
| tb/ | the sequencer's testbenches, the model's S-curve testbench and the datasheet's row trace |
| flow/ | the stock OpenROAD flow's configuration and constraints for the sequencer, and the script that runs and times it |
| layout/ | the gdstk script that draws the discriminator core, and its picture |
| sizing/ | gm/ID and delay tables and the sizing script of each block |
| signoff/ | the sign-off configurations, the copies of the locked limits and the pending list |
| crossings/, records/ | configurations for the crossing runs, and the records of the long runs outside CI |
| tools/ | scripts for the crossing runs, the records, the bench timing table and the datasheet's plots |
| tests/ | tests of the Python measurements and scripts, their cases and the planted faults |
| doc/ | datasheet, design review table, design notes, crossing runs, row record and plots |
