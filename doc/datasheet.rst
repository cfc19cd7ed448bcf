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
fixed. Near either rail one pair carries the whole tail current.

A folded-cascode stage sums both pairs and drives a class-AB push-pull output
through a floating class-AB control. The summing stage's NMOS sinks have
poly source resistors and the bias lines of the tails, the class-AB control
and the NMOS cascodes have MIM filter capacitors, which together halve the
buffer's output noise. Miller capacitors of 1 pF with series poly resistors
compensate the loop. A 5-bit steered current DAC in the summing stage trims
the offset, and one mirror from a 1 uA reference biases the macro.

The buffer's loop closes on the output stage's own node. The RANGE pin picks
what VOUT gets from that node. For a 1.8 V converter a transmission gate
joins it to VOUT, and for a 1.2 V converter a divider of three equal poly
resistors sets VOUT to two thirds of the held input (section 9).

The blocks are shown below.

.. code-block:: text

    CLK ──► clock buffer ──► bootstrap ──┐ gate
    VIN ──────────────────────────► [nfet_01v8] ──┬── HOLD ──► IN+ ─┐
                                                C_hold             │  input stage      summing stage     class-AB out         range
                                                (MIM)              ├► N pair ─┐    ┌► folded cascode ► push-pull ──┬─ BUF ─► gate or ──► VOUT
                                                  │                │  Zener  ─┼────┤  class-AB control  + Miller   │        2/3 divider  (2 pF)
                                                 VSS      ┌ IN− ───┘  P pair ─┘    └► trim DAC                      │
                                                          └─────────────────────────────────────────────────────────┘
    IBIAS (1 uA) ──► bias mirror ──► tails, cascodes, class-AB bias, trim unit current (filtered lines)
    TRIM[4:0] ──► trim DAC steering
    RANGE ──► pippin_range: low joins BUF to VOUT, high sets VOUT to 2/3 of BUF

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
   * - RANGE
     - digital in
     - output range, low for a 1.8 V converter (VOUT is the held input),
       high for a 1.2 V converter (VOUT is two thirds of it), static while
       converting (section 9)

3. Timing
=========

The macro runs from the converter's clock, with the timing below. Every
bench and the model use it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Clock
     - 100 kHz, 1 ns edges from a sky130_fd_sc_hd__inv_1
   * - Track (CLK high)
     - 3 us
   * - Hold (CLK low)
     - 7 us
   * - Settled sample
     - 3 us after the falling CLK edge
   * - Source
     - 10 kOhm in series with VIN
   * - Load
     - 2 pF on VOUT (cap_mim_m3_1)
   * - Aperture delay, falling CLK edge to the switch opening
     - 38 to 49 ns (model parameter, sndr bench)

The acquisition time is the shortest lead of a full-scale input step
(0.15 V to VDD - 0.15 V or back) before the falling CLK edge for which the
held sample is within 1 mV of a sample of the same level taken without the
step, at that lead and every longer one. The acquisition bench tries leads
from 3 us down to 0.25 us in 0.25 us steps. Its figures, from the
acquisition bench of ``signoff run signoff/pippin.toml`` (schematic with the
extracted input stage), are given below. The project row acquisition_time
holds them to the 3 us track.

.. list-table::
   :header-rows: 1

   * - Corner
     - Acquisition (us)
     - Rising step (us)
     - Falling step (us)
   * - tt
     - 2.00
     - 2.00
     - 1.50
   * - ss_cold
     - 2.00
     - 2.00
     - 2.00
   * - sf_cold
     - 2.00
     - 2.00
     - 1.75
   * - ff_hot
     - 1.75
     - 1.75
     - 1.25
   * - fs_hot
     - 1.75
     - 1.75
     - 1.50

4. Operation
============

While CLK is high the switch is on and HOLD follows VIN through the source's
10 kOhm with a time constant of 40 to 68 ns. The switch opens about 45 ns
after CLK falls, and VOUT is settled to its final value 3 us later. The
bootstrap drives the switch gate to about VIN + 0.8 VDD during track, so its
on-resistance stays between 1.1 and 2.9 kOhm over the range. Every device of
the bootstrap that sees the boosted node is a g5v0d10v5 thick-oxide device.
The switch and its input device are nfet_01v8 and keep their gate-source,
gate-drain and drain-source voltages under 1.98 V.

The trim code is set once in production at 1.8 V and 27 C. Code n corrects
by (2n - 31) half steps, so no code gives zero and codes 15 and 16 give half
a step either way. The tester sweeps the 32 codes with VIN at 0.9 V, logs
the held offset of 16 conversions at each code, and runs
``python3 -m trim.production LOG OUTPUT``. The command averages each code,
picks the code with the smallest mean offset (the lower code on a tie) and
writes the code with its figures, or rejects a missing, short, garbled or
non-finite log with a one-line error and writes nothing. The log and result
formats are given in Pippin-hold offset trim, section 2.

The first hold after power-up is not valid. The operating point of a
simulation leaves the bootstrap capacitor uncharged, and the first hold of
the acquisition bench is off by 96 mV at tt. The third hold after a 10 us
supply ramp is within 0.67 mV of its input at every corner (startup row).

5. Characteristics
==================

Every figure in this section comes from ``signoff run signoff/pippin.toml``
as CI runs it, at the worst of the corners tt (1.8 V, 27 C), ss_cold and
sf_cold (1.62 V, -20 C, passives high), ff_hot and fs_hot (1.98 V, 85 C,
passives low). The transistor benches simulate the input stage extracted
from its layout (capacitance only) and every other block from its
schematic. Mismatch rows use 20 fixed seeds at tt. SNDR is judged on the
model, whose parameters come from block simulations on the same netlists at
the same corner.

5.1 Specification rows
----------------------

The specification's binding rows are given below with the bench that
measures each. Every row is met, and the run ends in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Bench
     - Source
   * - gm deviation from its mean, 0.15 V to VDD - 0.15 V
     - 15 % max
     - 10.25 %
     - ss_cold
     - gm
     - extracted stage
   * - Settling, 3 us into hold against the final value
     - 1 mV max
     - 0.114 mV
     - ff_hot
     - settle
     - extracted stage
   * - Phase margin, unity gain, 2 pF
     - 55 deg min
     - 71.8 deg
     - ff_hot
     - loop
     - extracted stage
   * - Offset at 0.9 V after trim, 1.62 to 1.98 V, -20 to 85 C
     - 1.5 mV max
     - 0.83 mV
     - tt, 20 seeds
     - trim
     - extracted stage
   * - Hold droop in 5 us
     - 0.5 mV max
     - 0.020 mV
     - ff_hot
     - droop
     - extracted stage
   * - Supply current, bias included, reference excluded
     - 20 uA max
     - 11.72 uA
     - tt
     - current
     - extracted stage
   * - SNDR, 1.1 kHz 1.2 Vpp sine at 100 kS/s
     - 58 dB min
     - 61.07 dB
     - fs_hot
     - sndr
     - model
   * - Model against transistors, 50-sample ramp, RMS
     - 1 mV max
     - 0.066 mV
     - tt
     - model_match
     - model and extracted stage
   * - Held sample against input, six levels, typical
     - 10 mV max
     - 0.53 mV
     - tt
     - function
     - extracted stage
   * - Held sample against input, six levels
     - 10 mV max
     - 1.42 mV
     - fs_hot
     - function
     - extracted stage
   * - Held sample against input, third hold after a 10 us supply ramp
     - 10 mV max
     - 0.67 mV
     - fs_hot
     - startup
     - extracted stage

"Extracted stage" means the extracted input stage with every other block on
its schematic. The phase margin is the lowest of three input levels (0.15 V,
VDD/2 and VDD - 0.15 V), one more than the row's description names. The
settle bench steps between 0.15 V and 1.45 V, as the row defines, and the
acquisition bench covers full-scale steps to VDD - 0.15 V.

5.2 Stretch and reported rows
-----------------------------

The stretch goals and the reported figures are given below, from the same
run. They gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Goal
     - Worst
     - Corner
     - Bench
   * - gm deviation
     - 8 % max
     - 10.25 %, missed
     - ss_cold
     - gm
   * - Supply current
     - 12 uA max
     - 11.72 uA, met
     - tt
     - current
   * - Untrimmed offset at 0.9 V, sigma
     - reported
     - 1.91 mV
     - tt, 20 seeds
     - trim
   * - Change of the trimmed offset from 0.15 V to VDD - 0.15 V
     - reported
     - 0.09 to 7.09 mV
     - tt, 20 seeds
     - trim

5.3 Project rows
----------------

The project adds the rows below to hold hazards that the specification's
rows leave open. Their limits follow from the timing, the 10-bit LSB and the
device ratings.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Bench
   * - Stepped sample against the same level held without a step
     - 1 mV max
     - 0.24 mV
     - fs_hot
     - settle
   * - Acquisition time, full-scale step
     - 3 us max
     - 2.00 us
     - tt, ss_cold, sf_cold
     - acquisition
   * - Model against transistors at the largest held error, RMS
     - 1 mV max
     - 0.067 mV
     - fs_hot
     - model_match
   * - Held error, largest minus smallest over the six levels
     - 1.76 mV max
     - 0.76 mV
     - fs_hot
     - function
   * - Top mirror, source-drain above saturation voltage at VDD - 0.15 V
     - 0.05 V min
     - 0.095 V
     - ff_hot
     - loop
   * - PMOS cascode, source-drain above saturation voltage at VDD - 0.15 V
     - 0.05 V min
     - 0.139 V
     - ff_hot
     - loop
   * - gm deviation under mismatch
     - 15 % max
     - 12.41 %
     - tt, 20 seeds
     - gm
   * - Trim range, 15.5 mean steps, nominal devices
     - 6.4 mV min
     - 7.21 mV
     - tt
     - trim
   * - Mean trim step, nominal devices
     - 0.5 mV max
     - 0.473 mV
     - fs_hot
     - trim
   * - Largest trim step, in mean steps
     - 1.75 max
     - 1.32
     - tt, 20 seeds
     - trim
   * - Smallest trim step, in mean steps
     - 0 min
     - 0.74
     - tt, 20 seeds
     - trim
   * - Largest terminal voltage of a 1.8 V sampler device
     - 1.98 V max
     - 1.86 V
     - ff_hot
     - sampler_stress
   * - Largest terminal voltage of a 5 V sampler device
     - 5.5 V max
     - 3.63 V
     - ff_hot
     - sampler_stress

The trim figures are taken at 1.8 V and 27 C with the corner's process,
where the production trim runs. At 85 C and 1.98 V the model's block runs
measure a larger step (0.506 mV at ff_hot, 0.515 mV at fs_hot), because gm
falls with temperature at a fixed tail current.

6. Model
========

6.1 Equations
-------------

The model, model/pippin_sh.sv, is one SystemVerilog module with real-valued
VIN and VOUT, CLK and TRIM[4:0]. It runs in Icarus Verilog with a 10 ns
step. While the switch is on, the hold node follows VIN with the track time
constant. The switch opens one aperture delay after CLK falls, and the hold
node then takes the pedestal of its level from a table against the input,
plus a kT/C noise draw, and droops at the table's rate. VOUT moves toward
the hold node plus the buffer error, which is the untrimmed offset, the trim
correction (TRIM - 15.5) times the mean step, the nonlinearity from the table
and, in hold, a draw of the buffer's output noise. It slews at the measured
rate, up or down, and settles with the time constant 1/(2 pi f_u) of the
loop's unity-gain frequency. Both draws come from a fixed seed.

The sndr and model_match command benches make the parameters at the bench's
own corner in one ngspice session. A staircase transient of the whole macro
holds 13 evenly spaced levels from 0.15 V to VDD - 0.15 V (pedestal, droop
and nonlinearity at each), steps full scale down and up at track start
(slew rates, track time constant), holds VDD/2 at codes 0 and 31 (trim step)
and ramps through its last edge (aperture delay). An ac run of the buffer
with its loop broken gives the unity-gain frequency at VDD/2, .noise of the
buffer in unity gain gives its integrated output noise from 100 Hz to
100 MHz, and the hold capacitance is read from the sampler's capacitors at
the corner. No parameter is typed in or kept from an earlier run.

The noise is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The buffer's noise is
taken at VDD/2 and applied at every level.

6.2 Parameters
--------------

The model's parameters at each corner, from the sndr bench of the sign-off
run, are given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - sf_cold
     - ff_hot
     - fs_hot
   * - Track time constant (ns)
     - 48.6
     - 67.9
     - 61.2
     - 39.8
     - 44.4
   * - Aperture delay (ns)
     - 42.0
     - 47.7
     - 37.6
     - 44.3
     - 49.1
   * - Unity-gain frequency at VDD/2 (MHz)
     - 0.693
     - 0.770
     - 0.685
     - 0.652
     - 0.616
   * - Slew rate up / down (V/us)
     - 1.01 / 1.62
     - 0.89 / 1.19
     - 0.88 / 1.17
     - 1.17 / 1.94
     - 1.17 / 1.93
   * - Untrimmed offset at VDD/2 (mV)
     - -0.034
     - -0.016
     - 0.023
     - -0.068
     - -0.334
   * - Mean trim step at the corner's supply and temperature (mV)
     - 0.466
     - 0.425
     - 0.419
     - 0.506
     - 0.515
   * - Hold capacitance (pF)
     - 2.30
     - 2.60
     - 2.60
     - 2.03
     - 2.03
   * - kT/C noise (uV RMS)
     - 42
     - 37
     - 37
     - 49
     - 49
   * - Buffer output noise, .noise estimate (uV RMS)
     - 326
     - 305
     - 216
     - 349
     - 386

6.3 SNDR
--------

The sndr bench runs the model with a 1.1 kHz, 1.2 Vpp sine centred at VDD/2
for 1000 samples at 100 kS/s, exactly 11 cycles, and takes the FFT without a
window. Signal is the bin at 11 cycles, and every other bin but DC is noise
and distortion. The figures at each corner are given below. Each corner's
bench, block simulations and model run included, took 23 to 28 s on one
core in the sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - Noise estimate (uV RMS)
     - Largest spur (dBc)
     - Spur frequency (kHz)
   * - tt
     - 62.58
     - 329
     - -82.9
     - 47.1
   * - ss_cold
     - 63.17
     - 307
     - -83.4
     - 47.1
   * - sf_cold
     - 66.05
     - 219
     - -86.5
     - 47.1
   * - ff_hot
     - 61.10
     - 353
     - -71.4
     - 2.2
   * - fs_hot
     - 61.07
     - 389
     - -80.6
     - 2.2

The noise sets the SNDR. The second harmonic at ff_hot (-71.4 dBc) follows
the bend of the held error over the range at 85 C (0.54 mV of spread at
ff_hot in the function bench). The
planted fault bootstrap_bottom_to_vss, which ties the bootstrap's bottom
plate to VSS during track, gives 8.1 dB at tt and fails the row.

6.4 Agreement with the transistors
----------------------------------

The model_match bench runs a ramp from 0.15 V to VDD - 0.15 V over 50
samples on the transistors and on the model, with the model's noise draws
off because the transient has none, and compares the held samples. The
project repeats it at fs_hot, where the held error is largest. The figures
are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - RMS difference (mV)
     - Largest difference (mV)
     - Largest held error on the transistors (mV)
   * - tt
     - 0.066
     - 0.38
     - 0.85
   * - fs_hot
     - 0.067
     - 0.26
     - 1.43

The largest differences fall near 0.49 V, where the pairs cross over and
the held error bends within one 0.125 V step of the table. The bench took
46 s at tt and 39 s at fs_hot.

7. Input stage and loop
=======================

The input stage and the loop are described further by the figures below,
from the gm and loop benches of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean gm (uS)
     - P edge (V)
     - N edge (V)
     - Lowest unity-gain frequency (MHz)
     - Lowest DC loop gain (dB)
   * - tt
     - 8.59
     - 1.26
     - 0.52
     - 0.50
     - 65.6
   * - ss_cold
     - 9.39
     - 0.93
     - 0.56
     - 0.64
     - 72.5
   * - sf_cold
     - 9.68
     - 0.87
     - 0.51
     - 0.68
     - 76.4
   * - ff_hot
     - 7.83
     - 1.61
     - 0.47
     - 0.46
     - 57.5
   * - fs_hot
     - 7.60
     - 1.67
     - 0.52
     - 0.31
     - 56.7

The P edge is the common-mode voltage above the crossover of the pairs at
which the P pair's gm has fallen to half of its value there, and the N edge
is the same below it for the N pair. The loop's unity-gain frequency is
lowest at VDD - 0.15 V at fs_hot, 0.31 MHz, below the 0.7 MHz that the
settling budget assumed. The settle bench still settles to 0.099 mV
there.

8. Trim
=======

The trim step with nominal devices is given below, from the trim bench of
the sign-off run. The sweep always runs at 1.8 V and 27 C, and the corner
sets the process. The unit current is the drain current of one DAC unit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Unit (nA)
     - Largest DNL (step)
     - P share of gm at 0.9 V, 1.62 V, -20 C
   * - tt
     - 0.465
     - 7.21
     - 1.95
     - 0.034
     - 0.43
   * - ss_cold
     - 0.470
     - 7.28
     - 1.96
     - 0.001
     - 0.31
   * - sf_cold
     - 0.467
     - 7.23
     - 1.97
     - 0.223
     - 0.19
   * - ff_hot
     - 0.466
     - 7.23
     - 1.94
     - 0.206
     - 0.46
   * - fs_hot
     - 0.473
     - 7.34
     - 1.93
     - 0.001
     - 0.48

The untrimmed offset sigma splits between the input pairs (1.09 mV), the
summing stage's sinks (0.23 mV) and the top mirror (1.89 mV), from ``make
offset-split`` at tt on the schematic. That deck takes each device's gm from
the operating point, its threshold sigma from the kit's matching constants
and the sinks' source degeneration (a factor of 3.0) from the operating
point, and leaves out the resistors' own mismatch. Its root sum of squares,
2.19 mV, lies above the 1.91 mV of the 20 seeds, because the top mirror's
share reads high by about a fifth.

The trim bench was also run with 20 seeds at sf_cold and fs_hot by ``make
trim-corners``, outside CI, on the same netlists. At sf_cold the P pair
carries only 15 to 21 % of the gm at 0.9 V, 1.62 V and -20 C, so the offset
at the check point moves toward the N pair's own offset, and one of the 20
seeds misses 1.5 mV. The item stands in signoff/pending. The figures are
given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
   * - Offset after trim, worst of 20 seeds
     - 1.82 mV, 1 above 1.5 mV
     - 0.86 mV
   * - Untrimmed offset sigma
     - 2.03 mV
     - 1.82 mV
   * - Trim range, lowest seed
     - 6.59 mV
     - 6.84 mV
   * - Largest step, in mean steps
     - 1.33
     - 1.32
   * - Smallest step, in mean steps
     - 0.70
     - 0.74
   * - P share of gm at 0.9 V, 1.62 V, -20 C
     - 0.15 to 0.21
     - 0.34 to 0.55

9. Crossings of the corner ranges
=================================

The shortest benches were also run once outside CI, by ``make crossings``,
with the extracted input stage at five corners that cross the ranges in ways
the signed-off corners do not: ff and fs at 1.62 V and 85 C with passives
low, ss at 1.98 V and -20 C with passives high, ss at 1.62 V and -20 C with
passives low, and ff at 1.98 V and 85 C with passives high. Every row held.
The worst figures are given below. The trim, acquisition and model benches
were not run at these corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Corner
   * - gm deviation
     - 12.33 %
     - ss, 1.98 V, -20 C
   * - Settling
     - 0.141 mV
     - ff, 1.98 V, 85 C, passives high
   * - Stepped against repeated sample
     - 0.39 mV
     - ff, 1.98 V, 85 C, passives high
   * - Phase margin
     - 71.2 deg
     - ff, 1.62 V, 85 C
   * - Droop
     - 0.019 mV
     - ff, 1.98 V, 85 C, passives high
   * - Held sample against input
     - 0.99 mV
     - ff, 1.98 V, 85 C, passives high
   * - Held-error spread
     - 0.64 mV
     - ff, 1.98 V, 85 C, passives high
   * - Third hold after the supply ramp
     - 0.47 mV
     - ss, 1.98 V, -20 C
   * - Largest 1.8 V sampler terminal voltage
     - 1.86 V
     - ff, 1.98 V, 85 C, passives high

10. Layout
==========

The input stage with its Zener is drawn by layout/pippin_inp.tcl from the
kit's Magic device generators, in 10,129 um2. Its pairs are split into
fingers and placed common-centroid with dummies, and each Zener diode sits
beside the pair device that it copies. DRC in Magic and in the kit's
KLayout deck, netgen LVS and the capacitance extraction pass in ``signoff
run signoff/pippin_inp.toml``. The extracted stage's gm deviation is at most
10.25 % (ss_cold) in that run, with the bias mirror simulated from its
schematic. The other blocks are not drawn.

11. Plots
=========

The plots below are drawn by ``make plots`` from the sign-off run that the
tables of sections 5 to 8 come from. The input stage is rendered from the
built GDS.

.. figure:: img/gm_vs_cm.png

   Input-stage gm against common-mode voltage at the five corners (gm bench).

.. figure:: img/loop_gain.png

   Loop gain and phase at ff_hot, the corner with the lowest phase margin
   (loop bench).

.. figure:: img/settle_step.png

   Held output after full-scale steps at tt (settle bench).

.. figure:: img/trim_sweep.png

   Held offset against trim code at tt with nominal devices (trim bench).

.. figure:: img/model_spectrum.png

   Spectrum of the model's held samples for the 1.1 kHz sine at tt (sndr
   bench).

.. figure:: img/pippin_inp.png

   The drawn input stage.

12. Open items
==============

Every open item is listed in signoff/pending, which CI prints on every run.
They are the following.

- The gm row of the drawn stage's own configuration is judged with the bias
  mirror from its schematic, because pippin_bias is not drawn. The extracted
  stage meets 15 % at every corner (worst 10.25 % at ss_cold).
- The trimmed offset at sf_cold misses 1.5 mV on one of 20 seeds (1.82 mV,
  ``make trim-sf_cold``, outside CI). A forward bias of the P pair's well and
  a pumped P tail have not been tried.
- The 8 % gm stretch goal is missed (10.25 % at ss_cold, 8.77 % at tt),
  because the N pair's devices, drawn as two W 1 fingers, lose gm to the
  narrow-width shift.
