.. ----------------------------------------------------------------------------
.. datasheet.rst  Pippin-hold sample-and-hold macro datasheet
.. ----------------------------------------------------------------------------

=========================
Pippin-hold sample & hold
=========================

1. Description
==============

Pippin-hold samples a rail-to-rail signal onto a 2.3 pF MIM hold capacitor
through a bootstrapped nfet_01v8 switch, and drives the held voltage into the
2 pF input DAC of a 10-bit SAR converter through a unity-gain buffer. The
buffer's input stage is a pair of nfet_01v8_lvt and a pair of pfet_01v8_lvt
transistors whose common sources are joined by an electronic Zener. The Zener
(a diode-connected PMOS and NMOS in series, a sense NMOS and a PMOS shunt)
takes the tail current that the pairs do not need in the middle of the range,
so the sum of the pairs' gate-source voltages, and with it the total gm, stays
fixed. Near either rail one pair carries the whole tail current. A
folded-cascode stage sums both pairs and drives a class-AB push-pull output
through a floating class-AB control. Miller capacitors with series poly
resistors compensate the loop. A 5-bit steered current DAC in the summing
stage trims the offset, and one mirror from a 1 uA reference biases the macro.

2. Pins
=======

The macro's pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, ground
   * - VIN
     - analog in
     - signal, 0.15 V to VDD - 0.15 V
   * - VOUT
     - analog out
     - held sample, for a 2 pF capacitive load
   * - CLK
     - digital in
     - high is track
   * - IBIAS
     - analog in
     - 1 uA reference current, sunk by the macro
   * - TRIM4 to TRIM0
     - digital in
     - offset-trim code, offset binary, static

3. Operation
============

The macro runs from the converter's 100 kHz clock. While CLK is high (3 us)
the switch is on and HOLD follows VIN through the source's 10 kOhm. When CLK
falls the switch opens, and VOUT is settled to its final value 3 us later.
The bootstrap drives the switch gate to about VIN + 0.8 VDD during track, so
its on-resistance stays between 1.1 and 2.9 kOhm over the range. Every
device of the bootstrap that sees the boosted node is a g5v0d10v5
thick-oxide device. The switch and its input device are nfet_01v8 and keep
their gate-source, gate-drain and drain-source voltages under 1.98 V.

The trim code is set once in production at 1.8 V and 27 C, by the procedure
of the trim package (trim/README.md). Code n corrects by (2n - 31) half
steps, so no code gives zero and codes 15 and 16 give half a step either
way.

4. Characteristics
==================

The table below gives the specification's rows. Every figure comes from
``signoff run signoff/pippin.toml`` as CI runs it, at the worst of the
corners tt (1.8 V, 27 C), ss_cold and sf_cold (1.62 V, -20 C), ff_hot and
fs_hot (1.98 V, 85 C). The input stage is simulated extracted from its
layout (capacitance only), and every other block from its schematic.
Mismatch rows use 20 fixed seeds at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - gm deviation from its mean, 0.15 V to VDD - 0.15 V
     - 15 % max
     - 10.25 %
     - ss_cold
   * - Settling, 3 us into hold against the final value
     - 1 mV max
     - 0.087 mV
     - sf_cold
   * - Phase margin, unity gain, 2 pF, at 0.15 V, VDD/2 and VDD - 0.15 V
     - 55 deg min
     - 60.3 deg
     - fs_hot
   * - Offset at 0.9 V after trim, 1.62 to 1.98 V, -20 to 85 C
     - 1.5 mV max
     - 0.84 mV
     - tt, 20 seeds
   * - Hold droop in 5 us
     - 0.5 mV max
     - 0.0087 mV
     - ff_hot
   * - Supply current, bias included, reference excluded
     - 20 uA max
     - 11.72 uA
     - tt
   * - Held sample against input, six levels, typical
     - 10 mV max
     - 0.53 mV
     - tt
   * - Held sample against input, six levels
     - 10 mV max
     - 1.48 mV
     - fs_hot
   * - Held sample against input, third hold after a 10 us supply ramp
     - 10 mV max
     - 0.74 mV
     - fs_hot
   * - gm deviation, stretch goal
     - 8 % max
     - 10.25 %, missed
     - ss_cold
   * - Supply current, stretch goal
     - 12 uA max
     - 11.72 uA
     - tt
   * - Untrimmed offset at 0.9 V, sigma
     - reported
     - 2.01 mV
     - tt, 20 seeds
   * - Change of the trimmed offset from 0.15 V to VDD - 0.15 V
     - reported
     - 0.21 to 5.33 mV
     - tt, 20 seeds

SNDR and the model's agreement with the transistors are not measured,
because the model is not built.

The project's own rows, from the same run, hold the hazards listed in the
design review.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - Stepped sample against the same level held without a step
     - 1 mV max
     - 0.12 mV
     - sf_cold
   * - Held error, largest minus smallest over the six levels
     - 1.76 mV max
     - 0.79 mV
     - fs_hot
   * - Top mirror, source-drain above saturation voltage at VDD - 0.15 V
     - 0.05 V min
     - 0.095 V
     - ff_hot
   * - PMOS cascode, source-drain above saturation voltage at VDD - 0.15 V
     - 0.05 V min
     - 0.139 V
     - ff_hot
   * - gm deviation under mismatch
     - 15 % max
     - 12.40 %
     - tt, 20 seeds
   * - Trim range, 15.5 mean steps, nominal devices
     - 6.4 mV min
     - 7.19 mV
     - ff_hot
   * - Mean trim step, nominal devices
     - 0.5 mV max
     - 0.473 mV
     - fs_hot
   * - Largest trim step, in mean steps
     - 1.75 max
     - 1.15
     - tt, 20 seeds
   * - Smallest trim step, in mean steps
     - 0 min
     - 0.76
     - tt, 20 seeds
   * - Largest terminal voltage of a 1.8 V sampler device
     - 1.98 V max
     - 1.86 V
     - ff_hot
   * - Largest terminal voltage of a 5 V sampler device
     - 5.5 V max
     - 3.63 V
     - ff_hot

The input stage and the loop are described further by the figures below,
from the gm and loop benches of the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean gm (uS)
     - P edge (V)
     - N edge (V)
     - Unity-gain frequency (MHz)
     - Lowest DC loop gain (dB)
   * - tt
     - 8.59
     - 1.26
     - 0.52
     - 0.66
     - 65.8
   * - ss_cold
     - 9.39
     - 0.93
     - 0.56
     - 0.84
     - 73.0
   * - sf_cold
     - 9.68
     - 0.87
     - 0.51
     - 0.88
     - 76.6
   * - ff_hot
     - 7.83
     - 1.61
     - 0.47
     - 0.60
     - 57.7
   * - fs_hot
     - 7.60
     - 1.67
     - 0.52
     - 0.41
     - 56.8

The P edge is the common-mode voltage above the crossover of the pairs at
which the P pair's gm has fallen to half of its value there, and the N edge
is the same below it for the N pair. The unity-gain frequency at fs_hot is
below the 0.7 MHz that the settling budget assumed, and the settle bench
still settles to 0.036 mV there.

The trim step with nominal devices is given below, from the trim bench of
the same run. The sweep always runs at 1.8 V and 27 C, and the corner sets
the process. The unit current is the drain current of one DAC unit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Unit (nA)
     - Largest DNL (step)
     - P share of gm at 0.9 V, 1.62 V, -20 C
   * - tt
     - 0.466
     - 7.22
     - 1.95
     - 0.001
     - 0.43
   * - ss_cold
     - 0.471
     - 7.30
     - 1.95
     - 0.034
     - 0.31
   * - sf_cold
     - 0.465
     - 7.21
     - 1.98
     - 0.001
     - 0.19
   * - ff_hot
     - 0.464
     - 7.19
     - 1.94
     - 0.027
     - 0.46
   * - fs_hot
     - 0.473
     - 7.34
     - 1.93
     - 0.001
     - 0.48

The untrimmed offset sigma splits between the input pairs (1.09 mV), the
summing stage's NMOS sinks (0.69 mV) and the top mirror (1.88 mV), from
``make offset-split`` at tt on the schematic. That deck takes each device's
gm from the operating point and its threshold sigma from the kit's matching
constants. Its root sum of squares, 2.28 mV, lies above the 2.01 mV of the
20 seeds, because the top mirror's share reads high by about a fifth.

5. Trim at the skewed corners
=============================

The trim bench was run with 20 seeds at sf_cold and fs_hot by ``make
trim-corners``, outside CI, on the same netlists. At sf_cold the P pair
carries only 16 to 20 % of the gm at 0.9 V, 1.62 V and -20 C, so the offset
at the check point moves toward the N pair's own offset, and two of the 20
seeds miss 1.5 mV. The item stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
   * - Offset after trim, worst of 20 seeds
     - 1.70 mV, 2 above 1.5 mV
     - 0.79 mV
   * - Untrimmed offset sigma
     - 2.12 mV
     - 1.94 mV
   * - Trim range, lowest seed
     - 6.54 mV
     - 6.71 mV
   * - Largest step, in mean steps
     - 1.15
     - 1.15
   * - Smallest step, in mean steps
     - 0.76
     - 0.76
   * - P share of gm at 0.9 V, 1.62 V, -20 C
     - 0.16 to 0.20
     - 0.36 to 0.55

6. Crossings of the corner ranges
=================================

The shortest benches were also run once outside CI, by ``make crossings``
(runs/crossings.toml), with the extracted input stage at five corners that
cross the ranges in ways the signed-off corners do not: ff and fs at 1.62 V
and 85 C with passives low, ss at 1.98 V and -20 C with passives high, ss
at 1.62 V and -20 C with passives low, and ff at 1.98 V and 85 C with
passives high. Every row held. The worst figures are given below. The trim
bench was not run at these corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Corner
   * - gm deviation
     - 12.33 %
     - ss, 1.98 V, -20 C
   * - Settling
     - 0.061 mV
     - ss, 1.62 V, -20 C, passives low
   * - Stepped against repeated sample
     - 0.15 mV
     - ss, 1.62 V, -20 C, passives low
   * - Phase margin
     - 59.6 deg
     - fs, 1.62 V, 85 C
   * - Droop
     - 0.011 mV
     - ff, 1.98 V, 85 C, passives high
   * - Held sample against input
     - 1.01 mV
     - fs, 1.62 V, 85 C
   * - Held-error spread
     - 0.55 mV
     - fs, 1.62 V, 85 C
   * - Third hold after the supply ramp
     - 0.51 mV
     - fs, 1.62 V, 85 C
   * - Largest 1.8 V sampler terminal voltage
     - 1.86 V
     - ff, 1.98 V, 85 C, passives high

7. Layout
=========

The input stage with its Zener is drawn by layout/pippin_inp.tcl from the
kit's Magic device generators, in 10,130 um2. Its pairs are split into
fingers and placed common-centroid with dummies, and each Zener diode sits
beside the pair device that it copies. DRC in Magic and in the kit's
KLayout deck, netgen LVS and the capacitance extraction pass in
``signoff run signoff/pippin_inp.toml``. The extracted stage's gm deviation
is at most 10.25 % (ss_cold) in that run, with the bias mirror simulated
from its schematic. The picture doc/img/pippin_inp.png is rendered from the
built GDS by ``make layout-png``.

8. Open items
=============

The parts of the specification not built yet, and the figures still short
of their target, are listed in signoff/pending, which CI prints on every
run. They are the SystemVerilog model with its SNDR and model-agreement
rows and the planted fault that moves a figure of the model, the gm row of
the drawn stage's own configuration (the bias mirror is not drawn), the
trimmed offset at sf_cold (section 5) and the 8 % gm stretch goal.
