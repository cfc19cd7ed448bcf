.. ----------------------------------------------------------------------------
.. design_review.rst  findings against the plan and their cover
.. ----------------------------------------------------------------------------

=========================
Pippin-hold design review
=========================

1. Findings
===========

The plan was reviewed before design by reviewers who had only the
specification and the plan. Each finding below was worked by hand on a
concrete case at its worst corner. The plan was changed as given under the
fix, and no limit of the specification was changed. The last column names
the bench or run that covers the case, or says that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - offset_trimmed at tt, 1.62 V, -20 C: the P pair's upper edge falls
       below the 0.9 V check point, so the offset moves toward the N pair's
       own offset by the drop of the P share of gm.
     - serious
     - Headroom judged one side at a time, P edge at least 0.95 V at tt,
       1.62 V, -20 C. P pair in moderate inversion, low-Vdsat tail, P-pair
       well on its common source.
     - gm bench prints p_edge_v and n_edge_v at every corner. The trim
       bench prints p_share_low_supply.
   * - R2
     - gm_flatness at sf_cold: the edges of the pairs meet, both tails leave
       saturation near 0.7 V and gm dips there.
     - serious
     - The low overdrive of R1, which keeps the edges apart.
     - gm bench at sf_cold and ss_cold, with both edges printed.
   * - R3
     - offset_trimmed at 85 C and -20 C for the seed with the largest code,
       because a fixed unit current divided by a temperature-dependent gm
       drifts.
     - serious
     - Untrimmed sigma held near 1.2 mV by pair area. A gm-replica unit
       current is preferred.
     - Trim bench over the 20 seeds, whose checks at -20 C and 85 C
       measure the drift. The unit became a fixed fraction of the tail
       current instead of a gm replica (R11, R12).
   * - R4
     - A 0.7 mV step with a steered DAC covers only 10.85 mV. No code gives
       zero. One conversion a code is fragile on a tester.
     - minor
     - Step 0.40 to 0.45 mV, 15.5 steps above 5.5 mV at every corner, DNL
       under 0.1 step, conversions averaged on the tester.
     - Trim bench prints trim_step_mv and trim_dnl_step. The procedure's
       unit tests cover known offsets of both signs and averaging.
   * - R5
     - A buffer still slewing at the falling edge moves charge onto the
       floating hold node, and settle_err_mv compares with that wrong value.
     - serious
     - A full-scale step at track start settles before the falling edge.
       The settle bench repeats each level without a step.
     - settle bench prints history_err_mv, held to 1 mV by the project row
       settle_history at every corner.
   * - R6
     - On two cores a fault that reruns the trim rows passes the CI time
       limit.
     - minor
     - One ngspice session a sample. Faults aim at short rows.
     - The planted fault reruns function_typical only. The two-core CI run
       has not been made.
   * - R7
     - "Every terminal pair within 1.98 V" fails at ff_hot in every run,
       since the boosted gate is far above the substrate.
     - minor
     - Gate-source, gate-drain and drain-source within 1.98 V on every
       1.8 V device. The devices that see the boosted node are thick oxide.
       Gate to bulk is not measured.
     - sampler_stress bench, rows bootstrap_stress and
       bootstrap_stress_thick at every corner.
   * - R8
     - Droop at ff_hot with cap low, where a plate drawn for 2 pF gives
       1.76 pF and 200 pA gives 0.57 mV.
     - minor
     - Hold capacitor drawn for at least 2 pF at cap low.
     - droop bench at ff_hot prints leak_pa beside droop_mv.

2. Second review
================

A second reading of the plan and the specification found the two cases
below. Neither was simulated by the reviewers.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - VDD 1.98 V, VIN 1.83 V in track: the 1.8 V cascode of the gate
       pull-down holds the boosted gate, so its Vds is about 2.3 V through
       track and above 3 V at the falling edge. No bench measured stress.
     - serious
     - Every bootstrap device but the switch and its input device is a
       g5v0d10v5 thick-oxide device, so the gate pull-down is one thick
       nfet and needs no cascode.
     - sampler_stress bench, rows bootstrap_stress (1.8 V devices, 1.98 V)
       and bootstrap_stress_thick (5 V devices, 5.5 V), every corner.
   * - S2
     - A full-scale step leaves a held error of a few mV that settle_err_mv
       cannot see and no row limited.
     - serious
     - The repeat of each level is compared with the stepped sample.
     - Project row settle_history, 1 mV at every corner.

3. Review of the revised plan
=============================

The plan was revised from the first cut's sign-off run and read again by a
reviewer who had no part in it, with the first cut's figures. The findings
below were worked by hand on the cases given. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R9
     - A planted slip that bends the held error, aimed at model_match: the
       model takes its table from the same faulty netlist, so both ramps
       move together and the fault is never caught. At tt the held error
       is 0.46 mV, so a model with no table would pass too.
     - serious
     - The model fault is aimed at sndr, whose bench must run in under a
       minute a corner. A project row repeats model_match at fs_hot.
     - Project row model_match_hot at fs_hot. The fault
       bootstrap_bottom_to_vss is aimed at sndr (section 5).
   * - R10
     - Untrimmed sigma 2.13 mV over 20 seeds, of which the pairs give
       about 0.8 mV. Larger pairs barely move it.
     - serious
     - The summing stage's NMOS sinks are lengthened first.
     - Trim bench over 20 seeds (offset_untrimmed_sigma). The split between
       pairs, sinks and top mirror is printed by the offset_split deck
       (make offset-split).
   * - R11
     - Nominal trim step 0.33 mV at ss, 0.59 mV at sf, 0.56 mV at ff and
       0.32 mV at fs, set by the narrow-width shift between the W 4.2
       reference fingers and the W 0.42 units.
     - serious
     - Unit and reference built from devices of one width, as a fixed
       fraction of the input tail current.
     - Trim bench at every corner prints trim_step_mv and trim_range_mv,
       and the trim DAC's own configuration its step. Project row
       trim_range.
   * - R12
     - A unit referred to res_high_po moves 1.29 to 1 between the resistor
       corners, which the 6.4 mV range and 0.5 mV step cannot both hold.
     - serious
     - The tail-fraction unit of R11. Its drift with temperature is
       measured by the offset_trimmed row at -20 C and 85 C.
     - Same as R11, and the offset_trimmed row.
   * - R13
     - The top PMOS mirror and the PMOS cascode share the output PMOS's
       source-gate voltage, smallest at 85 C with the fast PMOS, where the
       loop gain falls to 36 to 38 dB.
     - serious
     - Offset work goes into the sinks. The top mirror is sized once for
       linearity and phase margin, and phase margin is closed last.
     - Loop bench at every corner, with the headroom of the top mirror and
       the PMOS cascode printed. Project row function_spread.

4. Review of the first cut's sign-off run
=========================================

The netlists, benches and waveforms of the first cut's sign-off run were
read. Each case below is a failing case with its figure from that run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - F1
     - Held error 2.93 mV at fs_hot against a 1.76 mV LSB. DC loop gain 36
       to 38 dB near VDD - 0.15 V at ff_hot and fs_hot.
     - serious
     - Headroom of the top mirror and the PMOS cascode restored.
     - Project row function_spread (1.76 mV, every corner). The loop bench
       prints the headroom at VDD - 0.15 V.
   * - F2
     - Phase margin 57.2 deg at sf_cold leaves 2 deg for extraction.
     - serious
     - At least 60 deg on the schematic at every corner before drawing.
     - Loop bench at every corner on the extracted input stage.
   * - F3
     - The default reltol moves a held value by about 0.5 mV, and four
       held-sample benches ran at the default.
     - minor
     - Every bench that judges a held sample runs at reltol 1e-4.
     - function, settle, startup, droop and trim decks. One comparison
       with 1e-5 is in the failure log.
   * - F4
     - Trim range 4.9 mV at fs_hot, step 0.59 mV at sf_cold, DNL 0.91 step
       over 20 seeds.
     - serious
     - Sinks lengthened for sigma, unit and reference of one width.
     - Project rows trim_range, trim_step, trim_largest_step and
       trim_monotonic.
   * - F5
     - No run measured gm flatness under mismatch, although the Zener
       works only while its diodes match the pairs.
     - serious
     - None needed beyond the row.
     - Project row gm_flatness_mismatch, 20 seeds.
   * - F6
     - The crossing runs left out the trim bench. The P pair's share of gm
       at 0.9 V, 1.62 V, -20 C is 0.17 at sf.
     - serious
     - Trim bench with 20 seeds at sf_cold and fs_hot outside CI.
     - make trim-corners, figures in the datasheet. At sf_cold two of 20
       seeds miss 1.5 mV (worst 1.70 mV), listed in signoff/pending.
   * - F7
     - Supply current 12.25 uA at tt against the 12 uA stretch goal.
     - minor
     - Reduced where the repairs allow.
     - Row supply_current_stretch.
   * - F8
     - A wrdata record that repeats a breakpoint's time was rejected as
       garbled, so one trim sample gave no figure.
     - minor
     - A repeated time point is read once, a falling time still fails.
     - Unit tests with both records for the held-sample and trim
       measurements.

5. Review of the model's first runs
===================================

The model's parameter files, its sine and ramp runs and the buffer's .noise
analysis were read at the five corners. Each case below is a failing case
with its figure from those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - M1
     - SNDR 57.4 dB at tt and 54.7 dB at fs_hot. The buffer's integrated
       output noise was 0.60 mV RMS at tt and 0.81 mV at fs_hot against
       the 0.15 mV noise share of the SNDR budget. The summing stage's
       sinks and the bias lines of the tails, the class-AB control and the
       NMOS cascodes gave most of it.
     - serious
     - Source resistors under the sinks, MIM filter capacitors on five
       bias lines, Miller capacitors from 0.7 to 1 pF.
     - Row sndr at every corner, now 61.07 dB at worst (fs_hot) with 0.39
       mV of noise. The noise is printed beside the SNDR, and ``make
       noise`` runs the buffer's .noise alone at one corner.
   * - M2
     - The model sampled the hold node at the clock edge, one track time
       constant behind the input, while the transistors' switch opens about
       that much later. The model read 0.16 mV low on the whole ramp at
       fs_hot (0.14 mV RMS).
     - minor
     - The aperture delay is measured on a ramp through the last
       staircase edge and the model tracks for that long after the edge.
     - Rows model_match (tt) and model_match_hot (fs_hot), now 0.066 and
       0.067 mV RMS.
   * - M3
     - A model fault aimed at model_match would pass, because the model
       follows the faulty netlist (R9).
     - serious
     - The planted fault bootstrap_bottom_to_vss ties the bootstrap's
       bottom plate to VSS during track. The switch then barely turns on
       in the upper half of the range.
     - [[fault]] with fails = spec:sndr. The sndr bench gives 8.1 dB at tt
       with the fault.

6. Review of the 1.2 V range
============================

The plan of the 1.2 V range and of drawing the rest of the buffer was read
with the specification, the whole plan and the as-built netlists. The cases
below were worked by hand, and no circuit was run for them. The plan was
fixed as given under each fix. The figures in the last column come from the
sign-off run of the datasheet, sections 5 and 9.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R14
     - ss_cold with a 1 MOhm divider: the Thevenin resistance at VOUT and
       2.28 pF give 0.555 us, and a full-scale DAC kick joined at the
       falling edge leaves 3.9 mV after 3 us against 0.67 mV.
     - serious
     - Divider total at most 0.75 MOhm (three 200 kOhm units, 0.6 MOhm),
       units at W 0.69, a kick row in each range, RANGE changed only
       before a track.
     - Rows range12_kick, kick and range_change at every corner.
       Worst 0.276 mV (range12_kick, tt), 0.125 mV (kick, ff_hot) and
       0.005 mV (range_change, tt).
   * - R15
     - A compensating nfet in the upper leg sits above VOUT with at most
       0.64 V of gate drive at 1.62 V, ss_cold, and the gain falls 3.8 %
       at the top of the range.
     - minor
     - No device in the upper leg. The bottom switch is nfet_01v8 at
       W/L 16.
     - Rows range12_gain and range12_spread at every corner. Gain error at most 0.065 % and spread at most 0.23 mV.
   * - R16
     - The 1.2 V held error at tt is about two thirds of 0.46 mV, so a model
       with only gain and offset passes 0.67 mV.
     - minor
     - range12_model_match_hot runs the comparison at fs_hot.
     - Row range12_model_match_hot. 0.138 mV. The
       premise no longer holds, because the held error at fs_hot is only
       1.06 mV in this range: a model with its tables flattened scores
       0.147 mV. The project row range12_model_table_hot, the ratio of the
       two, misses 1.5 (1.06) and stands in signoff/pending.
   * - R17
     - A tester log taken with RANGE high reads about -300 mV at every
       code, the smallest offset picks an end code, and most dies then
       miss 1.5 mV in the 1.8 V range.
     - minor
     - The log records the range of each conversion, and the trim command
       rejects a log in the 1.2 V range or one that mixes ranges.
     - Unit tests of the trim command with logs in each range, mixed,
       without the range column and with an unknown range.

7. Review after the model landed
================================

The netlists, the layout script, the model, the benches, the sign-off
figures and the plots were read again, and CI was run on a fresh clone.
Each case below is a failing case with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - N1
     - offset_trimmed at sf_cold outside CI: one of 20 seeds at 1.82 mV,
       and one of a second 20 at 1.71 mV. The P pair's share of gm at
       0.9 V, 1.62 V, -20 C is 0.15 to 0.21 there.
     - serious
     - Three attempts, each with 20 seeds (failure log, section 4.8): a
       forward-biased P-pair well (rejected), twice the pair area (1.67
       mV), four times (settle history 1.78 mV at fs_hot). The kept pairs
       are 289 um2 (P) and 64 um2 (N) a device.
     - ``make trim-sf_cold``: 1.31 mV worst of 20 seeds and 1.39 mV on a
       second set, fs_hot 0.63 mV, all outside CI.
   * - N2
     - The summing stage's sinks sat 0.02 V above saturation at sf_cold,
       and no bench printed their headroom.
     - serious
     - The NMOS cascode's gate diode stands on a copy of the sinks' source
       resistor, so the folding nodes follow the sinks' source across
       corners.
     - Row sink_headroom at every corner, both ends of the range, codes 0
       and 31. Worst 0.063 V at sf_cold.
   * - N3
     - The model drew its buffer noise from .noise at VDD/2 alone, while at
       either end of the range one pair carries the whole tail (294.0 uV
       at 0.15 V against 255.1 uV at VDD/2, ss_cold).
     - minor
     - .noise at 0.15 V, VDD/2 and the top of each range, the model draws
       from the largest.
     - sndr bench at every corner, the figures in the datasheet,
       section 6.3.
   * - N4
     - Two falling-edge finders, two copies of the figure printing tail,
       and configurations written into build/ by make.
     - minor
     - One edge finder with a threshold argument, one printing tail, and
       runs/offset_split.toml and runs/noise.toml.
     - Unit tests of the held-sample, acquisition and trim measurements.

8. Review of the dynamic margins
================================

Section 9 of the plan (the hold node's coupling to the buffer, the output
filter in the 1.8 V range, the loop's speed and the model's table) was read
by one reviewer with the specification and the whole plan, who worked the
cases by hand and ran no circuit. The cover column names the run of the
finished design that holds each case. Figures are from
``signoff run signoff/pippin.toml`` on the drawn buffer with the sampler on
its schematic unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R18
     - A larger hold capacitor alone leaves the lead near 1.7 us: at
       fs_hot the P tail still has 24 mV to move after the edge of a rising
       step 1.5 us before it, and the held error is 4.0 mV with 6 pF.
     - serious
     - Hold capacitor 5.9 pF. The P tail was found not to set the lead, so
       there is no slew boost (failure log, 9.3). The top mirror's area is
       halved, which frees the falling step, with a capacitor on Y that
       damps its branch (9.4), and the Miller capacitors are 0.7 pF with
       288 kOhm (9.7).
     - acquisition_margin at every corner: 1.5 us at tt and ff_hot,
       1.75 us at ss_cold, sf_cold and fs_hot, pending. offset_trimmed at
       sf_cold over 20 seeds (``make trim-sf_cold``): 1.98 mV, pending
       (failure log, 9.14). Supply current at tt 11.59 uA.
   * - R19
     - The filter alone cannot reach 64 dB at ff_hot: with the crossover
       bend's second harmonic at -65.9 dBc the 1.8 V range gives 63.1 dB.
     - serious
     - The divider is the 1.8 V range's filter, 134 kOhm at tt (failure
       log, 9.1). The bend fell with the hold capacitor: its largest spur
       is under -80 dBc at every corner.
     - sndr_design and range12_sndr_design at every corner, at least
       65.28 and 65.09 dB (fs_hot). kick at every corner, at most
       0.45 mV (sf_cold). The crossing ff_hot_passives_high misses kick
       (failure log, 9.12).
   * - R20
     - New benches would take CI past its budget.
     - minor
     - No deck was added. The new rows read the acquisition, sndr, loop and
       range12_function benches, and the table's extra levels come from a
       ramp of about a second in the same session.
     - The CI time in the closing run. The sndr bench takes 43 to 49 s at
       ff_hot on its own and 64 to 81 s a corner in the parallel sign-off
       run, over the minute there.

9. Review after the buffer was drawn
====================================

The range leaf, the input and summing stages, the model, the trim command,
signoff/ and CI were read after the 1.2 V range landed, and the findings
below were raised against the landed design. Each is a failing case with
its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - D1
     - The held sample depends on the buffer's lag at the edge: at fs_hot a
       rising step 1.0 us before the edge was 149 mV off, and the P tail
       rose 0.245 V after the edge with the hold node following by 0.086 V.
     - serious
     - R18.
     - held_error_1us_rise and held_error_1us_fall at every corner: at
       most +50.4 mV rising (fs_hot) and -6.8 mV falling (sf_cold).
       Datasheet, section 3, plots the held error against the lead.
   * - D2
     - The output noise is not filtered in the 1.8 V range: 316 uV RMS at
       tt, VDD/2, of which 83 uV lies below 300 kHz.
     - serious
     - R19. The noise runs now write the density at VDD/2 in both ranges.
     - sndr bench at every corner: 165 uV at tt and 235 uV at fs_hot at
       VDD/2 in the 1.8 V range, against 316 uV at tt before. Datasheet,
       section 6.3.
   * - D3
     - The crossover bend sets the distortion (-65.9 dBc at ff_hot), and
       the model's 0.125 V table misses it: model_table_hot 1.35 and
       range12_model_table_hot 1.06.
     - serious
     - Table levels about the pairs' crossover and the P pair's edge, found
       by a ramp in the same session. A ramp in 10 mV steps at ff_hot with
       the 6 pF hold capacitor shows a step of 0.19 mV over 40 mV at the
       crossover, the same in a staircase with a long settling time, and a
       ramp-only dip of 0.12 mV on one sample.
     - model_table_hot and range12_model_table_hot at fs_hot, met with
       2.01 and 1.99.
   * - D4
     - Margins to be rejudged drawn: phase margin 62.7 deg at fs_hot with
       the input stage drawn alone, the trim bench not run at the
       crossings, the sinks' headroom read in the 1.8 V range only, and no
       mismatch run of the divider's gain.
     - minor
     - phase_margin_design in both ranges, with the buffer drawn. The loop
       bench also reads 13 levels through the crossover, where the landed
       loop had 52.6 deg at ff_hot (failure log, 9.8). range12_gain_mismatch
       over 20 seeds. The trim bench at the crossings and the sinks'
       headroom in the 1.2 V range are not run.
     - phase_margin_design at least 66.7 deg and range12_phase_margin_design
       at least 69.3 deg (ff_hot). The crossover rows at least 58.4 deg
       (ff_hot) and 60.3 deg (sf_cold, 1.2 V range). range12_gain_mismatch
       at most 0.21 % (tt, 20 seeds).

10. Review of the whole macro, the offset yield and power-down
==============================================================

The plan for the drawn macro, the offset's yield and a power-down pin was
reviewed against the landed netlists, benches, failure log and drawing
procedures, with its arithmetic checked by hand and no circuit run. R22 to
R24 belong to the offset yield and power-down, which are not built yet.
Their rows stand in signoff/pending as not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R21
     - The leaves' shapes set the outline. The range select stood 21 by
       465 um and the output stage 51 by 331 um on one-piece resistors, so
       in signal order the macro was at least 0.27 mm2 against 0.2 mm2.
     - serious
     - The divider's units are eight series segments of L 53 and the zero
       resistors six of L 40.8, and the bias mirror's filter capacitors
       stand in a grid of two rows of seven. The floorplan is set from the
       leaves' outlines (failure log, 10.4).
     - macro_area in the macro's configuration: 189,420 um2, a bounding
       box of 546.955 by 346.320 um. Leaf outlines in the datasheet,
       section 11.
   * - R22
     - Waking up takes 16 to 20 us: AB_N and AB_P charge 3 pF from
       0.25 uA, and a late TRIM_N hides at code 16.
     - serious
     - wake_up judged 30 us after PD falls, at codes 0 and 31, with the
       lines' C dV/I budgeted and nothing drawn in power-down.
     - Open: power-down is not built (signoff/pending, wake_up).
   * - R23
     - The offset levers run into the sinks' current and the headroom:
       degeneration of the top mirror drops 60 to 100 mV against 47 mV
       free at ff_hot.
     - serious
     - Degeneration takes the mirror's and the PMOS cascode's spare
       headroom with CAS_P re-biased, and the offset split counts it.
     - Open: the degenerated mirror is not built
       (signoff/pending, offset_untrimmed_3sigma).
   * - R24
     - A three-sigma row over 20 seeds is decided by the draw (16 %
       standard error of a sigma).
     - serious
     - The computed sigma of the offset split and a 200-sample run outside
       CI judge the design, and the 20-seed row stays as the production
       check.
     - Open: not built (signoff/pending, offset_untrimmed_3sigma).
   * - R25
     - The plan's CI arithmetic left out the whole-macro and sampler
       configurations, an extracted sampler in every macro bench, and the
       later rows.
     - serious
     - CI time measured on a fresh clone with every configuration built.
     - Met: 14.2 and 15.1 minutes in two runs on fresh clones on 8 cores,
       against 25.

11. Review after the drawn buffer and the dynamic margins landed
================================================================

The changed netlists, the six layout scripts and the procedures file,
signoff/, .ci/run and signoff/pending were read, and the layouts were
looked at in doc/img. The two findings below concern the macro as a
placeable cell.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - E1
     - No macro exists. The sampler was simulated from its schematic with
       estimated wire loads in every row, and nothing joined the leaves.
     - serious
     - The sampler is drawn (layout/pippin_sampler.tcl) and simulated
       extracted in every bench of the macro's configuration. The top cell
       places the seven leaves and joins them on listed straps, and Magic
       writes its LEF.
     - signoff/pippin_sampler.toml ends in SIGNOFF PASS, with
       bootstrap_stress at most 1.852 V (fs_hot) and 3.131 V on the thick
       devices (ff_hot). signoff/pippin.toml on the drawn macro meets 47 of
       48 rows as before (acquisition_margin pending) and catches its three
       faults. signoff/pippin_sh.toml ends in SIGNOFF PASS with DRC, LVS and
       the LEF clean, settling at most 0.067 mV (fs_hot) and
       function_typical 0.116 mV.
   * - E2
     - The leaves' outlines wasted most of their area: 0.207 mm2 of
       bounding boxes, with the bias mirror an L of one capacitor column
       beside two short rows.
     - serious
     - R21.
     - The six buffer leaves take 129,612 um2 and the sampler 9,805 um2.
       macro_area 189,420 um2.

12. Review of the drawn macro
=============================

The findings below were shown on the drawn macro by the crossover step, crossover kick and trim benches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - M1
     - Step from 0.15 V onto the N pair's edge before the track: held
       sample 1.91 mV off at tt.
     - serious
     - Zener gate clamped near INN + \|Vtp\|, not SP + \|Vtp\|.
     - crossover_settling at every corner, at most 0.72 mV (sf_cold).
   * - M2
     - DAC joined to a 0.50 V sample, ff_hot: VOUT 3.52 mV off at 3 us.
       Loop read without the gates on BUF.
     - serious
     - Left branch keeps only the control's NMOS; zero resistors 249 kOhm.
     - kick_crossover and loaded-loop rows, every corner.
   * - M3
     - Trim range said to cover three sigma of a 2.1 mV sigma; the
       sign-off run measured 2.74 mV, 2.6 sigma.
     - minor
     - Statement taken from the sign-off run.
     - offset_untrimmed_sigma 2.04 mV (tt, 20 seeds); three sigma 6.1 mV
       inside 7.06 mV.
   * - M4
     - Slow die trimmed at 1.8 V, 27 C: -2.00 mV (ss), -2.43 mV (sf) at
       1.62 V, -20 C. Mirror share grows there; trim step falls.
     - serious
     - None; three repairs failed other rows.
     - trim-ss_cold: 1.26 mV on its seeds; pending.
