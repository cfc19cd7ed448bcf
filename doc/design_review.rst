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
     - Trim bench over the 20 seeds. The first cut uses a fixed unit
       current, so the gm replica is still open (signoff/pending).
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
