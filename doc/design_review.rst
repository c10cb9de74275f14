Design review
=============

The architecture went through one round of design review before any circuit was designed, by
hand calculation from the kit's process specification and Liberty files. Each finding below was
fixed in the architecture before the first circuit was written. The last column names the bench,
row or run of this project that covers the finding, or says plainly that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - tt, 0 e-, VDD stepped from 1.20 to 1.22 V at 60 ns with the strobe at 90 ns. A plain PMOS
       load moves OUT by about 6.5 mV and NC by 5 to 7 mV while NR stays, against a 2 mV limit.
     - Cascoded PMOS load with both gates referred to VDD, PMOS bias lines decoupled to VDD only.
       The first cut still moved 2.59 mV at ss_cold through the load's own mirror line, and a
       6.3 fF MIM from NR to VDD now gives NR the same supply share as NC.
     - Row supply_step (bench supply) at every corner.
   * - DR-2
     - high
     - ss, -20 C, 1.08 V: a diode-loaded stage 2 with a gain of 4 needs 1.2 to 1.3 V in auto-zero,
       so its gain falls to about 1.5 and the offset to 1.47 mV sigma.
     - Bleed current sources beside each diode load, VREF near 0.35 V, transmission-gate az
       switches, a StrongARM input pair suited to O2's common mode.
     - Rows offset_after_az and autozero_stability at every corner (benches offset and loops);
       the offset bench prints A1 and A2 at each corner.
   * - DR-3
     - high
     - About 19 flip-flops of the sequencer draw about 48 uA at 100 MHz, which would break both
       current rows if VDDD were counted.
     - The current rows stay on the channel's VDD pin. The sequencer's own current is measured on
       its gate netlist with the kit's cell models and reported in the datasheet. CLK is gated off
       in power-down.
     - `make sequencer-current` (records/sequencer_current.toml): the routed gate netlist with
       the kit's cell SPICE and each net's extracted capacitance, at tt and ff_hot, checked cycle
       by cycle against the RTL. It draws 79.6 uA in rows at tt (98.0 uA at ff_hot) and 0.57 uA
       in power-down with CLK running (1.66 uA), as the datasheet gives beside the rows.
   * - DR-4
     - medium
     - At A_v = 8 and C_IN = 8 fF the Miller term drops the worst-corner gain from 90 to about
       60 uV/e-, and 360 e- gives 21.5 mV against a 20 mV threshold.
     - Gain formula with the Miller term in the architecture and in the preamplifier's sizing script,
       a narrow input device and A_v of at least 30.
     - Row charge_gain (bench frontend) at every corner and row decisions_mismatch (bench chain).
   * - DR-5
     - medium
     - With auto-zero held off, the leakage of the open az switches still sets stage 2's operating
       point, so a bisection returns the offset after auto-zero.
     - The offset before auto-zero is Vos1 + Vos2/A1 + Vos_latch/(A1 A2), each stage measured
       DC-coupled and the latch bisected alone, with A1 from a known step in the same run.
     - Row offset_before_az (bench offset). A 5 mV source in series with one stage-1 gate, in a
       scratch copy, moved the figure before auto-zero by 5.00 mV and the one after by 0.01 mV.
       That case is not yet a planted fault of the sign-off run.
   * - DR-6
     - medium
     - Grounding the IBIAS diode in power-down sinks the bench's 1 uA into VSS, five times the
       limit, while a VDD-only figure passes.
     - The bias source is off in power-down and a small NMOS parks the pin at VSS.
     - Bench powerdown prints the IBIAS pin current beside the VDD current.
   * - DR-7
     - medium
     - ff, 85 C, VDD 1.32 V, VDDD 1.08 V: the drivers' PMOS see 0.24 V and leak 0.3 to 1.5 uA.
     - VDDD is the same supply domain as VDD, specified within 50 mV of it.
     - Bench powerdown prints the current with VDDD 50 mV below VDD (ipd_vddd_low_na) beside
       the row's figure, at every corner it runs.
   * - DR-8
     - medium
     - Mismatch samples at three corners would cost 220 CPU minutes, and even the architecture's 100
       minutes take 50 on a 2-core machine.
     - Per-run budgets cut, at most 75 CPU minutes a run, faults aimed at short benches.
     - CI's wall time and each bench's CPU time, recorded in the README's results.
   * - DR-9
     - low
     - A gain of 150 uV/e- implies C_NC of about 107 fF, so VTH = 0.20 V gives 15 mV, not 20.
     - VTH about 0.27 V for 20 mV, one C_NC in both formulas. With the per-row restore and the gain
       taken on NC - NR (75 to 95 uV/e-), VTH is now 0.17 V, which gives a 12 mV step at NC and
       puts the transistors' 50% point at 166 to 199 e-, near the middle of 0 and 360 e-.
     - Bench frontend prints the threshold step at NC beside the gain, held to 10 to 16 mV by the
       project's row threshold_step.
   * - DR-10
     - low
     - Charge counts from the az release at 40 ns to about 65 ns, so a lone channel is live for
       25 ns of each row, not 50.
     - The architecture states 25 ns live, and a sweep of arrival time gives the measured window.
       It is wider than planned, because a hit late in the auto-zero is not fully stored.
     - `make arrival-sweep` (records/arrival_sweep.toml): a 360 e- hit is decided for arrivals
       from 20 to 67.5 ns into the row at tt, a window of 47.5 ns at the three corners,
       and at least 90% of its signal reaches NC - NR for arrivals from 38 to 69 ns at tt.
   * - DR-11
     - low
     - During power-down and early wake-up, PRE closes the common-source stage in unity feedback
       with 37 to 51 degrees of phase margin, and no bench measured it.
     - The loops bench measures the reset-mode loop, held to at least 45 degrees.
     - Row reset_stability (bench loops) at every corner.

A second round was held on the first cut, after a scratch run of the chain bench showed a row
depending on the hits before it. The architecture was revised to restore the preamplifier in every
row through its feedback PMOS, and two more readers checked the revision. The findings below are
that round's, each with the fix that went into the design. Where the design departs from the
revised plan, the fix column says so and gives the reason. Worst figures are from the sign-off run
of 2026-12-21 that the README's results give, with the discriminator core extracted from its
layout and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-12
     - high
     - A 360 e- row directly after 1640 e- kept +1.08 mV at NC at ss_cold, because the weak-inversion
       feedback bled a hit off over the following rows. The chain put an empty row between hits.
     - The feedback PMOS restores IN and OUT from the falling edge in k = 9 to the end of k = 0
       of every row (gate on VSS) and holds still from k = 2 (gate on OUT). The chain now runs 360 e- after 1640, 360 and 16400 e-, and 0 e-
       after 1640 e-, with each row's margin from the az release printed.
     - Rows decisions, decisions_typical and decisions_mismatch (bench chain). The worst 360 e-
       margin on NC - NR is 16.1 mV at ff_hot.
   * - DR-13
     - medium
     - With PD low at power-up the flip-flops start anywhere, so READY could be high at once.
     - PD must be high while VDD and VDDD rise (README port table). A count past its end wraps to
       zero at the next edge, and READY and HIT are cleared whenever the row counter is not running.
     - tb/sequencer_tb.sv (make test): PD high from time zero with every output known and READY
       low until the first row ends, and forced counts of 13 (rows) and 400 (wake-up) back to
       correct phases within one row. Row logic_reset (bench logic) counts unknown outputs from a
       power-up with PD high through the wake-up and twelve rows.
   * - DR-14
     - low
     - The fake-hit figure needs the noise at NC, not the discriminator's alone.
     - The model sums the discriminator, preamplifier, clamp and reset noise at NC.
     - Bench model prints each part and the sum at every corner, now on NC - NR, and row fake_hit
       is judged on the sum: 1.64 mV rms at tt, of which the front end over the window gives 1.59
       mV. The front end's equivalent noise charge is 17.8 e- rms at tt (make enc,
       records/enc.toml), and row enc_total holds the sum as a charge.
   * - DR-15
     - high
     - At ss_cold the restore is weakest, and after a saturating hit OUT must be back within 1 mV
       by the end of k = 0.
     - The feedback PMOS is 0.45/0.3 um, about 140 kohm in restore at ss_cold. An 8 um PMOS,
       its gate on VBPO from a replica of it at OUT's restore level, clamps OUT 0.26 to 0.37 V
       above its operating point, so a saturating hit no longer drives OUT to VDD, and VBPC has
       600 fF. The restore starts at the falling edge in k = 9 while the clamp is still open, so
       OUT falls back with C_CL off its load (DR-34).
     - Row restore_recovery (bench chain), 0.029 mV at ss_cold. The 360 e- row after 16400 e-,
       whose charge arrives at 55 ns within the live window, decides right at every corner and at
       ss, 85 C and 1.08 V (DR-34).
   * - DR-16
     - high
     - A positive restore pedestal raises the feedback current at ff_hot and eats the hit.
     - The gate is tied to OUT in hold, and a half-size dummy trims the net pedestal. The first
       try left 28 to 48 mV at tt and ss_cold, because the feedback gate drew its charge from OUT
       while the loop was still closed. The gate now sits on VFB in k = 1, which charges it near
       OUT from the bias line, before hold ties it to OUT at k = 2. This departs from the plan,
       which tied the gate to OUT from k = 1.
     - Rows restore_pedestal (at most 10 mV, worst -3.9 mV at tt) and zero_charge_drift (at
       most 2 mV, worst -1.66 mV at tt), bench frontend, and their twins over 10 samples at
       ff_hot (DR-26).
   * - DR-17
     - medium
     - The preamplifier settles more slowly than k = 1 with NC clamped, so a pedestal leaks past
       the clamp release.
     - Covered by the pedestal and drift bounds. Stage 1 of the extracted core is slower than the
       schematic's (o1 carries 15 fF of wiring), and its recovery after a saturating hit is
       helped by an equalizer across its outputs in restore.
     - Rows restore_pedestal and zero_charge_drift (bench frontend), decisions (bench chain).
   * - DR-18
     - high
     - A 16400 e- hit collapsed OUT to 0.11 V before its own strobe and latched the preamplifier
       low through the next row.
     - With the gate on OUT in hold the feedback current cannot grow, and the restore clears
       the hit from the falling edge in k = 9. The output clamp stops OUT 0.26 to 0.37 V above
       its operating point.
     - Bench chain: the 16400 e- row and the 360 e- row after it decide right at every corner.
   * - DR-19
     - high
     - A reset PMOS with its gate at VDD would couple a supply step into IN.
     - No gate over IN is driven from VDD. The feedback gate moves between VSS, VFB and OUT, and
       the dummy's between OUT and VSS, both through switches on OUT or VSS.
     - Row supply_step (bench supply), worst 0.87 mV at ss_cold.
   * - DR-20
     - medium
     - A gate step from VFB to OUT puts charge on IN every row.
     - The VFB replica is now 0.36/2 um, estimated to sit within about 4 mV of the restore level at
       every corner, so the step at the start of hold is small. An NMOS dummy on WAKE_B takes
       back the VFB switch's charge on the gate.
     - Rows restore_pedestal and zero_charge_drift (bench frontend).
   * - DR-21
     - medium
     - The switched overlaps raise C_f above 0.5 fF and cut the gain.
     - C_f measured in hold at tt was 1.18 fF with the dummy in the feedback PMOS's well on OUT.
       The dummy now has its own well on VFB, and C_f is 0.90 fF. The sizing script
       (sizing/size_preamp.py) uses the measured C_f, C_IN and NR's share.
     - Row charge_gain (bench frontend) on NC - NR, worst 75.4 uV/e- at ff_hot against 60.
   * - DR-22
     - medium
     - With a separate reset, the feedback PMOS would no longer hold the operating point.
     - The feedback PMOS is the restore. PRE now closes in power-down and through the whole
       wake-up, not only its first 50 cycles, so the first row's restore starts from IN = OUT.
       This departs from the plan, which released PRE after 50 cycles and left the gate on VFB.
     - Row reset_stability (bench loops) covers PRE and the restore state, worst 86.1 deg at
       tt. Row startup (bench startup), worst 0.935 mV at tt.

A third round was held on the restored channel with its core drawn. One reader went through the
landed netlists, benches and layout script beside a clean-clone sign-off run, two scratch runs of
the chain bench and two held-out sequences of rows. The first four findings are faults of the design
or of the figures that judge it, and the fifth is a limit of the architecture. Worst figures are
from the sign-off run that the README's results give.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-23
     - high
     - ff_hot: a 360 e- row moved NC by 23.3 mV and NR by 3.7 mV the same way, because NR's gate
       capacitance to stage 1's tail follows NC. The gain on NC - NR was 55.6 to 58.6 uV/e-,
       below the specification's 60, while the row read 69.4 from NC alone.
     - The frontend bench takes the gain on NC - NR and prints the gain at NC and NR's share
       beside it. The dummy moved to its own well on VFB (C_f from 1.18 to 0.90 fF) and C_CL went
       to 100 fF. Neutralisation and a shorter stage-1 pair were tried and not kept (design notes).
     - Row charge_gain (bench frontend) on NC - NR, worst 75.4 uV/e- at ff_hot. The chain bench
       prints its own gain on NC - NR from its 360 e- and empty rows, with the charge its pulse
       injects (87.7, 93.1 and 72.7 uV/e- at tt, ss_cold and ff_hot, from 352.8 e- injected; at ff_hot its empty row follows a 1640 e- row).
   * - DR-24
     - high
     - ss_cold: the model bench's noise deck and the loops bench tied IN to its restore level
       through 1 Tohm, so IN sagged and OUT sat on its clamp 380 mV above its restore level; the
       ENC, the noise at NC, the fake-hit figure and the hold loop there were not the circuit's.
     - An inductor holds IN at its restore level at DC only, so the hold point is the circuit's
       own. Both benches print OUT in hold against its restore level and fail beyond 5 mV.
     - Rows hold_point_model and hold_point_loops (within 5 mV at every corner, worst 2.59
       mV at ff_hot); rows enc_total, fake_hit and preamp_stability now come from that point.
       enc_total (at most 15 e- rms) is unmet at every corner, worst 32.9 e- at ff_hot, and
       pending with three recorded attempts.
   * - DR-25
     - medium
     - THR_B rose one inverter before THR fell at k = 0, so both threshold switches shorted VTH
       to VSS for about 70 ps every row.
     - The drivers make THR and THR_B from a cross-coupled NOR pair, so each rises only after the
       other has fallen. The overlap drew only 0.06 to 0.24 fC per row in simulation, not the 2 fC
       estimated, so a row on the drives' gap guards it. The datasheet states the VTH source that a
       column of 512 needs.
     - Rows vth_charge (at most 1.1 times NT's own charge, worst 0.95 at ss_cold) and threshold_switch_gap
       (worst 35 ps at ff_hot), bench frontend; the planted fault drivers_thr_overlap.patch fails
       threshold_switch_gap.
   * - DR-26
     - high
     - The restore's pedestal and drift depend on the feedback PMOS and dummy matching and on the
       Vsg = 0 current, largest at ff_hot, but mismatch ran only at tt.
     - The project's restore rows have twins with 10 fixed-seed samples at ff_hot, and the dummy
       is sized so that both hold (design notes, dummy size against start-up and mismatch).
     - Rows restore_pedestal_mismatch (worst 8.64 mV) and zero_charge_drift_mismatch (worst
       -1.65 mV), bench frontend, 10 samples at ff_hot.
   * - DR-27
     - low
     - A held-out sequence of 12 hits of 360 e- at random arrival times was reported 4 to 5 times.
     - None in this mode: a lone channel counts only hits inside its live window. The datasheet
       states the window and the share of randomly arriving hits it reports; the architecture's
       live mode is the way out.
     - `make arrival-sweep` (records/arrival_sweep.toml) and `make record-rows`
       (doc/rows_record.md), run again on the new front end.

A fourth round read the architecture's plan for the modes beyond the specification (the live
mode, the column and every block drawn), by hand estimate from the netlists, the datasheet and the
arrival sweep. None of these modes is built yet, so none of the findings below has a test yet. The
architecture was rewritten for them, and each needs its test when its mode is built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-28
     - high
     - Live mode at ss_cold: the junction current leaving IN exceeds what the feedback PMOS returns
       at Vsg = 0, so a quiet channel's OUT reaches its clamp after a few milliseconds and never
       fires again. At ff_hot the hold drains a sub-threshold deposit into the next rows.
     - Every channel restored in each auto-zero row, with NC and NR clamped until after the az
       release; in the live mode a hold whose return current is set from the bias, with the
       leakage on a separate slow path.
     - Nothing yet: the live mode is not built.
   * - DR-29
     - high
     - A column of 512: charging 512 feedback gates to VFB at k = 1 draws 0.8 pC and sags VFB near
       0.1 V, and a column-wide restore restores every channel whenever one fired.
     - Each channel gates its restore and equalizer by its own decision and precharges its
       feedback gate locally or from a small group's VFB.
     - Nothing yet: the column is not built.
   * - DR-30
     - high
     - N = 512 on a 15 mm column: the bias lines carry 90 to 180 pF and settle in about 100 us
       against the 5 us wake-up, and the supply drop leaves the top channels below stage 2's
       headroom at 1.08 V.
     - The generator stays alive in power-down, each line gets a buffer with a start-up boost,
       the supplies are fed from both ends and the bias reaches local mirrors as currents.
     - Nothing yet: the column is not built.
   * - DR-31
     - medium
     - Live mode: a 360 e- hit starting between about 70 and 88 ns is decided in neither row, and
       a 16400 e- hit near 80 ns can be reported twice.
     - A two-row arrival sweep at 360, 1640 and 16400 e- measures the live share, a hit reported
       twice counting as a fault; the restore after a hit is placed ahead of the next clamp
       release.
     - Nothing yet: the live mode is not built.
   * - DR-32
     - high
     - 22.3 uA at 1.2 V is 27 uW a pixel, about 3 W/cm2 at a 30 um pitch, and the drawn core alone
       is 4.7 times a 30 x 30 um pixel; the bias block carries about 2 pF of MIM.
     - A budget of area and current per block before more is drawn; the bias block and its
       decoupling move to the column's foot. This round adds no MIM to the channel for noise.
     - Nothing yet beyond the average_current row at tt: the area and current budget table is
       not written.

Crossings of the ranges that no sign-off corner ran found two more faults.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-33
     - high
     - At ss, 85 C and 1.08 V the VBPC-gated output clamp carries 100 nA at OUT's level, and the
       gain falls to 53.9 uV/e-.
     - Clamp gate from a replica at VFB.
     - Row charge_gain_slow_hot; crossing ss_hot_low_supply.
   * - DR-34
     - high
     - ss, 85 C, 1.08 V: 10 ns of restore left OUT 6.4 mV off after saturation; the next 360 e-
       row decided 0.
     - Restore from the falling edge in k = 9, clamp still open.
     - Rows decisions_slow_hot, decisions_slow_hot_mismatch, restore_recovery.
