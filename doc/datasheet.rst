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

The table below gives the specification's rows and the project's own rows.
Every figure comes from one ``signoff run signoff/pippin.toml`` on schematic
transistors, at the worst of the corners tt (1.8 V, 27 C), ss_cold and
sf_cold (1.62 V, -20 C), ff_hot and fs_hot (1.98 V, 85 C). Mismatch rows use
20 fixed seeds at tt. No block is extracted from a layout yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - gm deviation from its mean, 0.15 V to VDD - 0.15 V
     - 15 % max
     - 7.85 %
     - tt
   * - Settling, 3 us into hold against the final value
     - 1 mV max
     - 0.004 mV
     - fs_hot
   * - Stepped sample against the same level held without a step
     - 1 mV max
     - 0.18 mV
     - sf_cold
   * - Phase margin, unity gain, 2 pF, at 0.15 V, VDD/2 and VDD - 0.15 V
     - 55 deg min
     - 57.2 deg
     - sf_cold
   * - Offset at 0.9 V after trim, 1.62 to 1.98 V, -20 to 85 C
     - 1.5 mV max
     - 0.68 mV
     - tt, 20 seeds
   * - Hold droop in 5 us
     - 0.5 mV max
     - 0.0025 mV
     - ff_hot
   * - Supply current, bias included, reference excluded
     - 20 uA max
     - 12.25 uA
     - tt
   * - Held sample against input, six levels
     - 10 mV max
     - 2.93 mV
     - fs_hot
   * - Held sample against input, third hold after a 10 us supply ramp
     - 10 mV max
     - 0.40 mV
     - ff_hot
   * - Largest terminal voltage of a 1.8 V sampler device
     - 1.98 V max
     - 1.86 V
     - ff_hot
   * - Largest terminal voltage of a 5 V sampler device
     - 5.5 V max
     - 3.63 V
     - ff_hot
   * - Untrimmed offset at 0.9 V, sigma
     - reported
     - 2.13 mV
     - tt, 20 seeds
   * - Change of the trimmed offset from 0.15 V to VDD - 0.15 V
     - reported
     - 0.30 to 3.09 mV
     - tt, 20 seeds

SNDR and the model's agreement with the transistors are not measured,
because the model is not built.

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
     - 8.82
     - 1.25
     - 0.51
     - 0.78
     - 57.4
   * - ss_cold
     - 9.80
     - 0.92
     - 0.55
     - 0.81
     - 63.8
   * - sf_cold
     - 10.01
     - 0.86
     - 0.51
     - 0.85
     - 69.1
   * - ff_hot
     - 7.93
     - 1.60
     - 0.47
     - 0.70
     - 38.5
   * - fs_hot
     - 7.75
     - 1.66
     - 0.51
     - 0.57
     - 36.2

The P edge is the common-mode voltage above the crossover of the pairs at
which the P pair's gm has fallen to half of its value there, and the N edge
is the same below it for the N pair. At 85 C the lowest loop gain occurs at
VDD - 0.15 V, where the PMOS cascodes of the summing stage run near the edge
of saturation at 85 C.

The trim step with nominal devices, from ``signoff sim signoff/pippin.toml
trim --corner C --samples 0``, is given below. The sweep always runs at
1.8 V and 27 C, and the corner sets the process.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Largest DNL (step)
     - P share of gm at 0.9 V, 1.62 V, -20 C
   * - tt
     - 0.430
     - 0.045
     - 0.41
   * - ss_cold
     - 0.333
     - 0.064
     - 0.29
   * - sf_cold
     - 0.588
     - 0.001
     - 0.17
   * - ff_hot
     - 0.557
     - 0.016
     - 0.45
   * - fs_hot
     - 0.318
     - 0.041
     - 0.47

5. Crossings of the corner ranges
=================================

The shortest benches were also run once outside CI, by ``make crossings``
(runs/crossings.toml), at five corners that cross the ranges in ways the
signed-off corners do not: ff and fs at 1.62 V and 85 C with passives low,
ss at 1.98 V and -20 C with passives high, ss at 1.62 V and -20 C with
passives low, and ff at 1.98 V and 85 C with passives high. Every row held
on schematic transistors. The worst figures are given below. The trim bench
was not run at these corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Corner
   * - gm deviation
     - 9.94 %
     - ss, 1.98 V, -20 C
   * - Settling
     - 0.003 mV
     - ff, 1.62 V, 85 C
   * - Stepped against repeated sample
     - 0.011 mV
     - ff, 1.98 V, 85 C, passives high
   * - Phase margin
     - 58.4 deg
     - ff, 1.62 V, 85 C
   * - Droop
     - 0.006 mV
     - ff, 1.98 V, 85 C, passives high
   * - Held sample against input
     - 2.61 mV
     - ff, 1.62 V, 85 C
   * - Third hold after the supply ramp
     - 0.65 mV
     - ff, 1.62 V, 85 C
   * - Largest 1.8 V sampler terminal voltage
     - 1.86 V
     - ff, 1.98 V, 85 C, passives high

6. Open items
=============

The parts of the specification not built yet, and the figures still short
of their target, are listed in signoff/pending, which CI prints on every
run. They are the SystemVerilog model with its SNDR and model-agreement
rows, the drawn input stage with its DRC, LVS and extracted reruns, two of
the planted faults, the
12 uA stretch current, the trim range at ss_cold and fs_hot, the trim DNL
under mismatch, the gm-replica trim unit current and the P-pair headroom at
1.62 V and -20 C.
