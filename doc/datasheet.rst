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
     - 53 to 109 ns (model parameter, sndr bench)

The acquisition time is the shortest lead of a full-scale input step
(0.15 V to VDD - 0.15 V or back) before the falling CLK edge for which the
held sample is within 1 mV of a sample of the same level taken without the
step, at that lead and every longer one. The acquisition bench tries leads
from 3 us down to 0.25 us in 0.25 us steps. Its figures, from the
acquisition bench of ``signoff run signoff/pippin.toml`` (drawn buffer, with
the sampler on its schematic), are given below. The project row acquisition_time
holds them to the 3 us track.

.. list-table::
   :header-rows: 1

   * - Corner
     - Acquisition (us)
     - Rising step (us)
     - Falling step (us)
   * - tt
     - 2.25
     - 2.25
     - 1.50
   * - ss_cold
     - 2.25
     - 2.25
     - 2.25
   * - sf_cold
     - 2.25
     - 2.25
     - 1.75
   * - ff_hot
     - 2.50
     - 2.00
     - 2.50
   * - fs_hot
     - 2.75
     - 2.00
     - 2.75

4. Operation
============

While CLK is high the switch is on and HOLD follows VIN through the source's
10 kOhm with a time constant of 46 to 73 ns. The switch opens 53 to 109 ns
after CLK falls, as the model's block runs measure it at VDD/2, and VOUT is
settled to its final value 3 us later. The
bootstrap drives the switch gate to about VIN + 0.8 VDD during track, so its
on-resistance stays between 1.1 and 2.9 kOhm over the range. Every device of
the bootstrap that sees the boosted node is a g5v0d10v5 thick-oxide device.
The switch and its input device are nfet_01v8 and keep their gate-source,
gate-drain and drain-source voltages under 1.98 V.

The trim code is set once in production at 1.8 V and 27 C. Code n corrects
by (2n - 31) half steps, so no code gives zero and codes 15 and 16 give half
a step either way. The tester sweeps the 32 codes with VIN at 0.9 V, logs
the held offset of 16 conversions at each code in the 1.8 V range (RANGE
low), and runs ``python3 -m trim.production LOG OUTPUT``. The command
averages each code, picks the code with the smallest mean offset (the lower
code on a tie) and writes the code with its figures. It rejects a missing,
short, garbled or non-finite log, and a log taken in the 1.2 V range or in
both ranges, with a one-line error and writes nothing. The log and result
formats are given in Pippin-hold offset trim, section 2.

The first hold after power-up is not valid. The operating point of a
simulation leaves the bootstrap capacitor uncharged, and the first hold of
the acquisition bench is off by 96 mV at tt. The third hold after a 10 us
supply ramp is within 0.64 mV of its input at every corner (startup row).

5. Characteristics
==================

Every figure in this section comes from ``signoff run signoff/pippin.toml``
on the committed netlists, at the worst of the corners tt (1.8 V, 27 C),
ss_cold and sf_cold (1.62 V, -20 C, passives high), ff_hot and fs_hot
(1.98 V, 85 C, passives low), with RANGE low. The transistor benches
simulate the drawn buffer: the input stage, bias mirror, summing stage, trim
DAC, output stage and range select, each extracted from its layout
(capacitance only). The sampler is not drawn and is simulated from its
schematic, which signoff reports as met on the schematic. Mismatch rows use
20 fixed seeds at tt. SNDR is judged on the model, whose parameters come
from block simulations on the same netlists at the same corner. The rows of
the 1.2 V range are given in section 9, and the figures that drawing the
buffer moved are compared with the schematic in section 11.

5.1 Specification rows
----------------------

The specification's binding rows are given below with the bench that
measures each. Every row is met.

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
     - 9.24 %
     - ss_cold
     - gm
     - drawn buffer
   * - Settling, 3 us into hold against the final value
     - 1 mV max
     - 0.121 mV
     - sf_cold
     - settle
     - drawn buffer
   * - Phase margin, unity gain, 2 pF
     - 55 deg min
     - 60.9 deg
     - ff_hot
     - loop
     - drawn buffer
   * - Offset at 0.9 V after trim, 1.62 to 1.98 V, -20 to 85 C
     - 1.5 mV max
     - 0.708 mV
     - tt, 20 seeds
     - trim
     - drawn buffer
   * - Hold droop in 5 us
     - 0.5 mV max
     - 0.055 mV
     - ff_hot
     - droop
     - drawn buffer
   * - Supply current, bias included, reference excluded
     - 20 uA max
     - 11.63 uA
     - tt
     - current
     - drawn buffer
   * - SNDR, 1.1 kHz 1.2 Vpp sine at 100 kS/s
     - 58 dB min
     - 59.44 dB
     - ff_hot
     - sndr
     - model, drawn buffer
   * - Model against transistors, 50-sample ramp, RMS
     - 1 mV max
     - 0.161 mV
     - tt
     - model_match
     - model and drawn buffer
   * - Held sample against input, six levels, typical
     - 10 mV max
     - 0.471 mV
     - tt
     - function
     - drawn buffer
   * - Held sample against input, six levels
     - 10 mV max
     - 1.60 mV
     - fs_hot
     - function
     - drawn buffer
   * - Held sample against input, third hold after a 10 us supply ramp
     - 10 mV max
     - 0.642 mV
     - fs_hot
     - startup
     - drawn buffer

"Drawn buffer" means every block but the sampler extracted from its layout. The phase margin is the lowest of three input levels (0.15 V,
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
     - Limit
     - Worst
     - Corner
     - Bench
   * - gm deviation
     - 8 % max
     - 9.24 %, missed
     - ss_cold
     - gm
   * - Supply current
     - 12 uA max
     - 11.63 uA, met
     - tt
     - current
   * - Untrimmed offset at 0.9 V, sigma
     - reported
     - 1.36 mV
     - tt, 20 seeds
     - trim
   * - Change of the trimmed offset from 0.15 V to VDD - 0.15 V
     - reported
     - 0.21 to 4.19 mV
     - tt, 20 seeds
     - trim

5.3 Project rows
----------------

The project adds the rows below to hold hazards that the specification's
rows leave open. Their limits follow from the timing, the 10-bit LSB and the
device ratings. Every row but the model's table row is met, and that row
stands in signoff/pending with its figure (section 6.4), so the run ends in
SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Bench
   * - Stepped sample against the same level held without a step
     - 1 mV max
     - 0.342 mV
     - fs_hot
     - settle
   * - Acquisition time, full-scale step
     - 3 us max
     - 2.75 us
     - fs_hot
     - acquisition
   * - Model against transistors at the largest held error, RMS
     - 1 mV max
     - 0.169 mV
     - fs_hot
     - model_match
   * - Model error with its table flattened over that of the full model
     - 1.5 min
     - 1.38, missed
     - fs_hot
     - model_match
   * - Held error, largest minus smallest over the six levels
     - 1.76 mV max
     - 1.05 mV
     - fs_hot
     - function
   * - Top mirror, source-drain above saturation voltage at VDD - 0.15 V
     - 0.05 V min
     - 0.096 V
     - ff_hot
     - loop
   * - PMOS cascode, source-drain above saturation voltage at VDD - 0.15 V
     - 0.05 V min
     - 0.137 V
     - ff_hot
     - loop
   * - Summing-stage sinks, drain-source above saturation voltage, both range ends, codes 0 and 31
     - 0.05 V min
     - 0.063 V
     - sf_cold
     - loop
   * - gm deviation under mismatch
     - 15 % max
     - 9.71 %
     - tt, 20 seeds
     - gm
   * - Trim range, 15.5 mean steps, nominal devices
     - 6.4 mV min
     - 6.80 mV
     - ss_cold
     - trim
   * - Mean trim step, nominal devices
     - 0.5 mV max
     - 0.449 mV
     - fs_hot
     - trim
   * - Largest trim step, in mean steps
     - 1.75 max
     - 1.30
     - tt, 20 seeds
     - trim
   * - Smallest trim step, in mean steps
     - 0 min
     - 0.83
     - tt, 20 seeds
     - trim
   * - Largest terminal voltage of a 1.8 V sampler device
     - 1.98 V max
     - 1.865 V
     - ff_hot
     - sampler_stress
   * - Largest terminal voltage of a 5 V sampler device
     - 5.5 V max
     - 3.63 V
     - ff_hot
     - sampler_stress
   * - Held output 3 us after a 2 pF DAC from the far end of the range is joined
     - 1 mV max
     - 0.137 mV
     - ff_hot
     - kick

The trim figures are taken at 1.8 V and 27 C with the corner's process,
where the production trim runs. At 85 C and 1.98 V the model's block runs
measure a larger step (0.498 mV at ff_hot and fs_hot), because gm falls
with temperature at a fixed tail current.

6. Model
========

6.1 Equations
-------------

The model, model/pippin_sh.sv, is one SystemVerilog module with real-valued
VIN and VOUT, CLK, TRIM[4:0] and RANGE. It runs in Icarus Verilog with a
10 ns step. While the switch is on, the hold node follows VIN with the track
time constant. The switch opens one aperture delay after CLK falls, and the
hold node then takes the pedestal of its level from a table against the
input, plus a kT/C noise draw, and droops at the table's rate. VOUT moves
toward the range's gain (1, or the measured value near 2/3) times the hold
node plus the range's buffer error, which is the untrimmed offset, the trim
correction (TRIM - 15.5) times the mean step, the nonlinearity from the
range's own table and, in hold, a draw of the output noise. It slews at the
range's measured rate, up or down, and settles with the time constant
1/(2 pi f_u) of the loop's unity-gain frequency in the 1.8 V range, or with
the measured tail of the step in the 1.2 V range, where VOUT recovers
through the divider. The draws come from a fixed seed.

The sndr and model_match command benches make the parameters at the bench's
own corner in one ngspice session. A staircase transient of the whole macro
in each range holds 13 evenly spaced levels from 0.15 V to the top of the
range (pedestal, droop and nonlinearity at each), steps full scale down and
up at track start (slew rates, settling, track time constant), holds the
middle level at codes 0 and 31 (trim step, taken on VOUT less the hold node)
and ramps through its last edge (aperture delay). The 1.2 V range's gain
comes from the end levels of its staircase. An ac run of the buffer with its
loop broken gives the unity-gain frequency at VDD/2, .noise of the buffer in
unity gain gives its integrated output noise from 100 Hz to 100 MHz at
0.15 V, VDD/2 and the top of each range, and the hold and load capacitances
are read from the netlist at the corner. No parameter is typed in or kept
from an earlier run.

The noise is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The model draws the
largest of the three levels' noise at every level. The divider's resistors
are noiseless in ngspice, so in the 1.2 V range the model adds their noise
as kT/C of the load.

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
     - 54.7
     - 73.4
     - 66.3
     - 46.4
     - 51.5
   * - Aperture delay at VDD/2 (ns)
     - 87.5
     - 72.6
     - 52.8
     - 101.9
     - 108.6
   * - Unity-gain frequency at VDD/2 (MHz)
     - 0.684
     - 0.760
     - 0.659
     - 0.628
     - 0.598
   * - Slew rate up / down, 1.8 V range (V/us)
     - 1.01 / 1.57
     - 0.89 / 1.01
     - 0.89 / 0.99
     - 1.17 / 1.86
     - 1.15 / 1.86
   * - Slew rate up / down, 1.2 V range (V/us)
     - 0.62 / 0.84
     - 0.51 / 0.56
     - 0.51 / 0.55
     - 0.72 / 1.04
     - 0.72 / 1.02
   * - Settling time constant, 1.2 V range (ns)
     - 301
     - 347
     - 335
     - 194
     - 200
   * - Gain, 1.2 V range
     - 0.66680
     - 0.66678
     - 0.66677
     - 0.66695
     - 0.66708
   * - Untrimmed offset at VDD/2, 1.8 V / 1.2 V range (mV)
     - -0.029 / -0.007
     - -0.015 / 0.005
     - 0.020 / 0.014
     - -0.065 / -0.158
     - -0.325 / -0.421
   * - Mean trim step at the corner's supply and temperature, 1.8 V range (mV)
     - 0.442
     - 0.392
     - 0.395
     - 0.491
     - 0.493
   * - Hold capacitance (pF)
     - 2.30
     - 2.60
     - 2.60
     - 2.03
     - 2.03
   * - kT/C noise of the hold capacitor (uV RMS)
     - 42
     - 37
     - 37
     - 49
     - 49
   * - kT/C noise of the load behind the divider, 1.2 V range (uV RMS)
     - 46
     - 39
     - 39
     - 53
     - 53

6.3 SNDR and noise
------------------

The sndr bench runs the model with a 1.1 kHz, 1.2 Vpp sine centred at VDD/2
for 1000 samples at 100 kS/s, exactly 11 cycles, in each range, and takes the
FFT without a window. Signal is the bin at 11 cycles, and every other bin but
DC is noise and distortion. The buffer's integrated output noise at VOUT is
given at 0.15 V, VDD/2 and the top of the range, as estimated by .noise. The
figures at each corner are given below. Each corner's bench took 50 to 56 s
in the sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise, 1.8 V range, low / mid / top (uV RMS)
     - Noise, 1.2 V range, low / mid / top (uV RMS)
     - SNDR, 1.8 V range (dB)
     - Largest spur, 1.8 V range (dBc at kHz)
     - SNDR, 1.2 V range (dB)
   * - tt
     - 292 / 303 / 205
     - 94 / 102 / 79
     - 62.89
     - -79.8 at 4.4
     - 67.14
   * - ss_cold
     - 292 / 252 / 216
     - 71 / 77 / 69
     - 63.52
     - -83.8 at 47.1
     - 70.16
   * - sf_cold
     - 214 / 196 / 180
     - 69 / 74 / 68
     - 66.10
     - -86.5 at 47.1
     - 70.36
   * - ff_hot
     - 312 / 340 / 221
     - 129 / 137 / 118
     - 59.44
     - -65.7 at 2.2
     - 65.45
   * - fs_hot
     - 331 / 366 / 211
     - 136 / 145 / 120
     - 61.54
     - -81.9 at 47.1
     - 65.29

The noise sets the SNDR at every corner but ff_hot. There the second
harmonic (-65.7 dBc) follows the bend of the held error over the range at
85 C with the larger input pairs (0.53 mV of spread at ff_hot in the function
bench) and takes 1.8 dB from the noise-limited figure. In the 1.2 V range
the divider's time constant filters the buffer's noise, so its SNDR is 4 to
7 dB higher. The planted fault bootstrap_bottom_to_vss, which ties the
bootstrap's bottom plate to VSS during track, gives 9.9 dB at ff_hot in both
ranges (``signoff sim signoff/pippin.toml sndr --corner ff_hot`` on a patched
copy) and fails the row.

6.4 Agreement with the transistors
----------------------------------

The model_match bench runs a ramp from 0.15 V to the top of each range over
50 samples on the transistors and on the model, with the model's noise
draws off because the transient has none, and compares the held samples.
It runs the model a second time with its tables flattened (the middle
level's pedestal at every level and no nonlinearity) to show how much of the
held error's bend the tables carry. The project repeats the bench at
fs_hot, where the held error is largest. The figures are given below, in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - RMS difference, 1.8 V range
     - Largest difference
     - Largest held error
     - RMS difference, tables flattened
     - RMS difference, 1.2 V range
     - Largest difference
     - Largest held error
     - RMS difference, tables flattened
   * - tt
     - 0.161
     - 0.78
     - 1.30
     - 0.191
     - 0.096
     - 0.40
     - 0.67
     - 0.118
   * - fs_hot
     - 0.169
     - 0.69
     - 1.28
     - 0.233
     - 0.137
     - 0.79
     - 1.04
     - 0.143

The largest differences fall near 0.49 V, where the pairs cross over. The
held value on the ramp dips there within one sample (-1.25 mV at 0.487 V at
tt, against -0.32 and -0.51 mV either side), and the staircase's pedestal at
0.525 V sits 0.37 mV below its neighbours, a feature narrower than the
table's 0.125 V step. Since the input
pairs grew for the trimmed offset at sf_cold (section 8), the bend is
sharper there, and the flattened tables match nearly as well as the full
ones: the ratio is 1.38 in the 1.8 V range and 1.04 in the 1.2 V range at
fs_hot against the project's 1.5. Those rows stand in signoff/pending. The
bench took 83 and 81 s at the two corners in the sign-off run.

7. Input stage and loop
=======================

The input stage and the loop are described further by the figures below,
from the gm and loop benches of the sign-off run, in the 1.8 V range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean gm (uS)
     - P edge (V)
     - N edge (V)
     - Lowest unity-gain frequency (MHz)
     - Lowest DC loop gain (dB)
     - Sink margin (V)
   * - tt
     - 8.81
     - 1.25
     - 0.51
     - 0.49
     - 66.3
     - 0.068
   * - ss_cold
     - 9.76
     - 0.92
     - 0.56
     - 0.64
     - 73.1
     - 0.069
   * - sf_cold
     - 9.95
     - 0.86
     - 0.51
     - 0.66
     - 77.1
     - 0.063
   * - ff_hot
     - 7.91
     - 1.60
     - 0.46
     - 0.44
     - 58.0
     - 0.065
   * - fs_hot
     - 7.79
     - 1.66
     - 0.51
     - 0.30
     - 57.0
     - 0.072

The P edge is the common-mode voltage above the crossover of the pairs at
which the P pair's gm has fallen to half of its value there, and the N edge
is the same below it for the N pair. The loop's unity-gain frequency is
lowest at VDD - 0.15 V at fs_hot, 0.30 MHz, below the 0.7 MHz that the
settling budget assumed. The settle bench still settles to 0.12 mV there.
The sink margin is the smallest drain-source voltage above saturation of
the summing stage's NMOS sinks, on both sides, at 0.15 V and VDD - 0.15 V,
with the trim code at 0 and at 31. The NMOS cascode's gate diode stands on
a copy of the sinks' source resistors, so the folding nodes follow the
sinks' source across corners.

8. Trim
=======

The trim step with nominal devices is given below, from the trim bench of
the sign-off run. The sweep always runs at 1.8 V and 27 C, and the corner
sets the process. The unit current is the trim DAC's mean step from its own
configuration (signoff/pippin_trim.toml), with a 62.5 nA line at the
corner's supply and temperature, because the macro's bench cannot probe a
device of the drawn DAC.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Unit (nA)
     - Largest DNL (step)
     - P share of gm at 0.9 V, 1.62 V, -20 C
   * - tt
     - 0.441
     - 6.84
     - 1.931
     - 0.039
     - 0.42
   * - ss_cold
     - 0.439
     - 6.80
     - 1.912
     - 0.062
     - 0.29
   * - sf_cold
     - 0.442
     - 6.85
     - 1.922
     - 0.043
     - 0.17
   * - ff_hot
     - 0.449
     - 6.96
     - 1.949
     - 0.186
     - 0.45
   * - fs_hot
     - 0.449
     - 6.96
     - 1.941
     - 0.020
     - 0.48

The untrimmed offset sigma splits between the input pairs (0.66 mV), the
summing stage's sinks (0.22 mV) and the top mirror (1.85 mV), from ``make
offset-split`` at tt on the schematic. That deck takes each device's gm from
the operating point, its threshold sigma from the kit's matching constants
and the sinks' source degeneration (a factor of 3.0) from the operating
point, and leaves out the resistors' own mismatch. Its root sum of squares,
1.97 mV, lies above the 1.36 mV of the 20 seeds of the sign-off run, because the top mirror's
share reads high.

At sf_cold the P pair carries only 15 to 18 % of the gm at 0.9 V, 1.62 V and
-20 C, so the offset at the check point moves toward the N pair's own
offset by the drop of that share times the difference of the pairs'
offsets. The input pairs are therefore drawn at 289 um2 (P) and 64 um2 (N)
a device, which holds that difference. The trim bench was run with 20 seeds
at sf_cold and fs_hot outside CI, by ``make trim-sf_cold`` and ``make
trim-fs_hot``, on the drawn buffer, with the figures below. One seed of the
20 at sf_cold misses 1.5 mV, at 1.62 V and -20 C. The two sets of 20 seeds
run before the other blocks were drawn, with only the input stage
extracted, gave 1.31 and 1.39 mV at sf_cold, but the extracted netlists
draw other devices for the same seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_hot
   * - Offset after trim, worst of 20 seeds
     - 1.73 mV, one seed above 1.5 mV (missed)
     - 0.78 mV
   * - Untrimmed offset sigma at 1.8 V and 27 C, 20 seeds
     - 1.57 mV
     - 1.19 mV
   * - P share of gm at 0.9 V, 1.62 V, -20 C
     - 0.16 to 0.18
     - 0.44 to 0.52

9. 1.2 V range
==============

9.1 Design
----------

With RANGE high the macro feeds a converter whose full scale is 1.2 V.
VOUT is then two thirds of the held input, so the input range of 0.15 V to
1.65 V lands at 0.1 V to 1.1 V. Below VDD = 1.8 V the input range still ends
at VDD - 0.15 V, and above 1.8 V it ends at 1.65 V.

The attenuation follows the buffer, whose loop keeps the hold node where it
was sampled and closes on the output stage's own node BUF in both ranges.
The leaf pippin_range holds the parts below.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Job
   * - Transmission gate
     - nfet_01v8_lvt W 1.75 L 0.5, pfet_01v8_lvt W 3.5 L 0.5
     - joins BUF to VOUT while RANGE is low
   * - Divider
     - three res_high_po W 0.69 L 424, about 200 kOhm each
     - one unit from BUF to VOUT, two from VOUT to the switch
   * - Bottom switch
     - nfet_01v8 W 4 L 0.25
     - closes the lower leg to VSS while RANGE is high
   * - RANGE inverter
     - nfet_01v8 W 0.42, pfet_01v8 W 0.84, L 0.15
     - drives the gate's NMOS

Equal units set the ratio by matching alone, and the switch at the bottom
of the lower leg has its full gate drive, so its on-resistance adds about
0.03 % to the gain. The Thevenin resistance at VOUT is 2/9 of the 0.60 MOhm
total. A converter's DAC joined at the falling edge recovers through it
alone, with a time constant of 0.27 us at tt and 2 pF. The divider draws
the voltage of BUF over its total, 1.5 uA at 0.9 V in and 2.75 uA at the top
of the range at tt.

The trim code chosen in the 1.8 V range serves both ranges, because the
correction is scaled with the signal. The production trim runs with RANGE
low, and the trim command rejects a tester's log taken in the 1.2 V range
(Pippin-hold offset trim, section 2.3).

9.2 Range change
----------------

RANGE is static while converting and may change between conversions. A
change takes effect for the next sample when it comes before that sample's
track starts. The gate and the switch settle in nanoseconds, and VOUT then
moves with the divider's time constant during the 3 us of track. The
range_change bench changes RANGE 10 ns before a track starts, in each
direction, with the input at the top of the 1.2 V range, and compares the
first held sample with that of a twin macro held in the new range.

9.3 Characteristics
-------------------

The rows of the range are given below, from ``signoff run
signoff/pippin.toml`` (drawn buffer with the sampler on its schematic, and
the model with parameters from block simulations on the same netlists, for
SNDR and the match). The kick rows join a 2 pF DAC, precharged to the far end of
the range, to VOUT through a kit transmission gate at the falling edge, and
the 1.8 V range has its own kick row. None of these rows is locked.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Bench
     - Source
   * - Held sample against 2/3 of the input, staircase, typical
     - 6.7 mV max
     - 0.290 mV
     - tt
     - range12_function
     - drawn buffer
   * - Held sample against 2/3 of the input, staircase
     - 6.7 mV max
     - 0.671 mV
     - fs_hot
     - range12_function
     - drawn buffer
   * - Gain against 2/3, from the end levels
     - 0.5 % max
     - 0.064 %
     - fs_hot
     - range12_function
     - drawn buffer
   * - Held-error spread about the gain line
     - 1.17 mV max
     - 0.273 mV
     - ff_hot
     - range12_function
     - drawn buffer
   * - Settling, 3 us into hold, 0.15 V to 1.45 V steps
     - 0.67 mV max
     - 0.090 mV
     - ss_cold
     - range12_settle
     - drawn buffer
   * - Held output 3 us after a 2 pF DAC from the far end of the range is joined
     - 0.67 mV max
     - 0.329 mV
     - tt
     - range12_kick
     - drawn buffer
   * - Phase margin with the divider and 2 pF, both ends of the range
     - 55 deg min
     - 67.6 deg
     - ff_hot
     - loop
     - drawn buffer
   * - First held sample after RANGE changes, against the new range held steady
     - 0.67 mV max
     - 0.007 mV
     - tt
     - range_change
     - drawn buffer
   * - Supply current, VIN 0.9 V
     - 20 uA max
     - 12.74 uA
     - tt
     - range12_current
     - drawn buffer
   * - Supply current, stretch goal
     - 14 uA max
     - 12.74 uA, met
     - tt
     - range12_current
     - drawn buffer
   * - SNDR, 1.1 kHz 1.2 Vpp sine
     - 58 dB min
     - 65.29 dB
     - fs_hot
     - sndr
     - model, drawn buffer
   * - Model against transistors, 50-sample ramp, RMS
     - 0.67 mV max
     - 0.096 mV
     - tt
     - model_match
     - model and drawn buffer
   * - The same where the held error is largest
     - 0.67 mV max
     - 0.137 mV
     - fs_hot
     - model_match
     - model and drawn buffer
   * - Model error with its table flattened over that of the full model
     - 1.5 min
     - 1.04, missed
     - fs_hot
     - model_match
     - model and drawn buffer

The held error in the 1.2 V range is VOUT minus two thirds of the input.
The gain is taken from the staircase's end levels, and the spread is the
largest minus the smallest held error about the line through them. The
supply current at 0.9 V in is 1.11 uA above that of the 1.8 V range, while
the divider alone carries about 1.5 uA there. The buffer's noise at VOUT in
this range, and the divider's kT/C share, are given with the SNDR in section
6.3. The worst kick is at tt. In the first runs of the kick bench, on the
netlists before the input pairs grew, BUF overshot by about 8 mV at tt after
the DAC was joined and decayed with about 0.56 us, slower than the divider's
own 0.27 us.

9.4 Held error against the input
--------------------------------

The plot below shows the held error of the model_match ramps in both
ranges, at tt and at fs_hot, where the held error is largest, on the
transistors and on the model.

.. figure:: img/range_error.png

   Held error against the input in the 1.8 V and the 1.2 V range at tt and
   fs_hot (model_match bench).

10. Crossings of the corner ranges
==================================

The shortest benches were also run once outside CI, by ``make crossings``,
with the drawn buffer at five corners that cross the ranges in ways
the signed-off corners do not: ff and fs at 1.62 V and 85 C with passives
low, ss at 1.98 V and -20 C with passives high, ss at 1.62 V and -20 C with
passives low, and ff at 1.98 V and 85 C with passives high. Every row held.
The worst figures are given below. The trim, acquisition and model benches
were not run at these corners. The 1.2 V range's spread comes closest to its
limit, 1.09 mV against 1.17 mV, at 85 C with passives high.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Corner
   * - gm deviation
     - 11.06 %
     - ss, 1.98 V, -20 C
   * - Settling
     - 0.146 mV
     - fs, 1.62 V, 85 C
   * - Stepped against repeated sample
     - 0.69 mV
     - ff, 1.98 V, 85 C, passives high
   * - Phase margin
     - 60.4 deg
     - ff, 1.62 V, 85 C
   * - Droop
     - 0.071 mV
     - ss, 1.62 V, -20 C, passives low
   * - Held sample against input
     - 0.87 mV
     - ff, 1.62 V, 85 C
   * - Held-error spread
     - 0.73 mV
     - ff, 1.62 V, 85 C
   * - Third hold after the supply ramp
     - 0.53 mV
     - ss, 1.98 V, -20 C
   * - Largest 1.8 V sampler terminal voltage
     - 1.865 V
     - ff, 1.98 V, 85 C, passives high
   * - Kick, 1.8 V range
     - 0.161 mV
     - ss, 1.62 V, -20 C, passives low
   * - 1.2 V range, held sample against 2/3 of the input
     - 1.36 mV
     - ff, 1.98 V, 85 C, passives high
   * - 1.2 V range, gain error
     - 0.097 %
     - fs, 1.62 V, 85 C
   * - 1.2 V range, held-error spread about the gain line
     - 1.09 mV
     - ff, 1.98 V, 85 C, passives high
   * - 1.2 V range, settling
     - 0.104 mV
     - ss, 1.62 V, -20 C, passives low
   * - 1.2 V range, kick
     - 0.302 mV
     - ff, 1.62 V, 85 C
   * - 1.2 V range, phase margin
     - 67.2 deg
     - ff, 1.62 V, 85 C
   * - First sample after a range change
     - 0.007 mV
     - ff, 1.98 V, 85 C, passives high

11. Layout
==========

Every block of the buffer and the bias mirror is drawn by a short Magic Tcl
script, layout/pippin_BLOCK.tcl, from the kit's device generators. The
scripts share one file of drawing procedures, layout/pippin_draw.tcl, which
places single-device cells in rows with dummies, each row in its own guard
ring, and runs every net in the channel of its row and a metal 3 riser. The
rows and matching of each block are described in layout/README.md. The
sampler is not drawn.

Each drawn block has its own configuration of kind analog, with the five
corners of the macro and one row on a bench that holds that block alone.
DRC in Magic and in the kit's KLayout deck, netgen LVS and the capacitance
extraction pass in each, and every one ends in SIGNOFF PASS. The areas and
block rows are given below, from ``signoff run signoff/BLOCK.toml`` on each
configuration. The area is the bounding box of the block's top cell, and
the block rows are simulated on the extracted layout.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Wiring (fF)
     - Block row
     - Limit
     - Worst
     - Corner
   * - pippin_inp
     - 15,463
     - 985
     - gm deviation from its mean, with the drawn bias mirror
     - 15 % max
     - 9.24 %
     - ss_cold
   * - pippin_bias
     - 87,521
     - 1,228
     - line current against its design ratio
     - 5 % max
     - 4.14 %
     - fs_hot
   * - pippin_sum
     - 56,295
     - 1,485
     - sink drain-source voltage above saturation, folding nodes
     - 0.05 V min
     - 0.078 V
     - sf_cold
   * - pippin_trim
     - 19,962
     - 743
     - mean DAC step from a 62.5 nA line
     - 1.837 to 2.225 nA
     - 1.912 nA
     - ss_cold
   * - pippin_out
     - 12,653
     - 219
     - quiescent current from the class-AB loop
     - 1.6 to 6.4 uA
     - 2.58 uA
     - sf_cold
   * - pippin_range
     - 9,640
     - 179
     - divider gain against 2/3
     - 0.1 % max
     - 0.051 %
     - fs_hot

The drawn blocks take 201,534 um2 in all. With the sampler still undrawn
the macro has no outline yet, and its area is at least that sum. The bias
mirror's area is mostly its 14 filter MIM units, stacked in one column
beside two rows of transistors.

The figures that drawing the buffer moves are compared below with the same
benches on the schematics, every block from its netlist without wire loads
(``signoff sim signoff/pippin.toml loop settle function trim --schematic``),
against the sign-off run with the drawn buffer. The phase margin is the
lowest of the three input levels in the 1.8 V range, and the settling and
spread are those of the specification's settling row and the function_spread
row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, schematic / drawn (deg)
     - Settling, schematic / drawn (mV)
     - Held-error spread, schematic / drawn (mV)
     - Trim step, schematic / drawn (mV)
   * - tt
     - 77.8 / 72.7
     - 0.088 / 0.072
     - 0.23 / 0.26
     - 0.438 / 0.441
   * - ss_cold
     - 87.0 / 80.8
     - 0.057 / 0.116
     - 0.11 / 0.20
     - 0.436 / 0.439
   * - sf_cold
     - 76.5 / 72.5
     - 0.054 / 0.121
     - 0.17 / 0.25
     - 0.436 / 0.442
   * - ff_hot
     - 65.8 / 60.9
     - 0.116 / 0.106
     - 0.53 / 0.53
     - 0.444 / 0.449
   * - fs_hot
     - 65.9 / 62.1
     - 0.126 / 0.113
     - 0.44 / 1.05
     - 0.447 / 0.449

Drawing costs 4 to 6 degrees of phase margin at every corner, and the
lowest margin is 60.9 degrees at ff_hot against the specification's 55. The
held-error spread doubles at fs_hot and stays within its 1.76 mV. The
sign-off run before the other blocks were drawn, with only the input stage
extracted, gave 0.99 mV there, so most of that rise came with the drawn
input stage. The untrimmed
offset sigma over 20 seeds is 1.25 mV on the schematics and 1.36 mV drawn.
The seeds draw different devices in the two netlists, so that difference
lies within the spread of a 20-seed estimate (about 16 %). The trim step
moves by under 1 %.

12. Plots
=========

The plots below are drawn by ``make plots`` from the sign-off run that the
tables of sections 5 to 9 come from. The drawn blocks are rendered from
their built GDS.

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

.. figure:: img/pippin_bias.png

   The drawn bias mirror.

.. figure:: img/pippin_sum.png

   The drawn summing stage.

.. figure:: img/pippin_trim.png

   The drawn trim DAC.

.. figure:: img/pippin_out.png

   The drawn output stage.

.. figure:: img/pippin_range.png

   The drawn range select.

The held error in both ranges is plotted in section 9.4.

13. Open items
==============

Every open item is listed in signoff/pending, which CI prints on every run.
They are the following.

- The 8 % gm stretch goal is missed (9.24 % at ss_cold, 8.34 % at tt),
  because the N pair's devices, drawn as two fingers of half their width,
  lose gm to the narrow-width shift.
- The trimmed offset at sf_cold, run with 20 seeds outside CI, misses
  1.5 mV on one seed (1.73 mV at 1.62 V and -20 C, section 8). The other
  19 hold, and no repair has been tried yet.
- The model's table rows, model_table_hot and range12_model_table_hot, are
  missed at fs_hot (1.38 and 1.04 against 1.5, section 6.4). The held error
  bends near 0.49 V, within one step of the model's 13-level table, and a
  finer table has not been tried.

The sampler is not drawn, so the macro's rows are judged with it on its
schematic, and the macro has no outline yet.
