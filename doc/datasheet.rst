.. ----------------------------------------------------------------------------
.. datasheet.rst  Pippin-hold sample-and-hold macro datasheet
.. ----------------------------------------------------------------------------

=========================
Pippin-hold sample & hold
=========================

1. Description
==============

Pippin-hold samples a rail-to-rail signal onto a 5.94 pF MIM hold capacitor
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
buffer's output noise. Miller capacitors of 0.7 pF with 249 kOhm poly zero
resistors compensate the loop. A 5-bit steered current DAC in the
summing stage trims the offset, and one mirror from a 1 uA reference biases
the macro.

The buffer's loop closes on the output stage's own node BUF, and a divider
of three equal poly resistors stands between BUF and VOUT in both ranges.
For a 1.8 V converter (RANGE low) a transmission gate joins BUF to the foot
of the divider. No DC current then flows, and the divider is a low-pass
filter of 137 kOhm at tt whose pole with the 2 pF load lies near 0.6 MHz.
For a 1.2 V converter (RANGE high) the foot is switched to VSS, and VOUT is
two thirds of the held input (section 9).

The macro is one placeable cell, pippin_sh, of 546.955 by 346.320 um, with
its pins on metal at the edge and a LEF for the chip's place-and-route
(sections 2 and 11). Every block in it is drawn.

The blocks are shown below.

.. code-block:: text

    CLK ──► clock buffer ──► bootstrap ──┐ gate
    VIN ──────────────────────────► [nfet_01v8] ──┬── HOLD ──► IN+ ─┐
                                                C_hold             │  input stage      summing stage     class-AB out         range
                                                (MIM)              ├► N pair ─┐    ┌► folded cascode ► push-pull ──┬─ BUF ─► filter or ──► VOUT
                                                  │                │  Zener  ─┼────┤  class-AB control  + Miller   │        2/3 divider  (2 pF)
                                                 VSS      ┌ IN− ───┘  P pair ─┘    └► trim DAC                      │
                                                          └─────────────────────────────────────────────────────────┘
    IBIAS (1 uA) ──► bias mirror ──► tails, cascodes, class-AB bias, trim unit current (filtered lines)
    TRIM[4:0] ──► trim DAC steering
    RANGE ──► pippin_range: low filters BUF into VOUT, high sets VOUT to 2/3 of BUF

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

The macro is one cell, pippin_sh, of 546.955 by 346.320 um (189,420 um2),
with its pins on the edges listed below. Positions are measured from the
cell's lower left corner, along the edge, and give the pin's extent. The
LEF (build/lef/pippin_sh.lef, written by ``make layout``) is of class BLOCK,
with each pin on its own metal and an obstruction over the rest of the
cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Position (um)
     - Metal
   * - VDD
     - left
     - y 315.73 to 320.73
     - metal 5
   * - VSS
     - left
     - y 296.995 to 301.995
     - metal 5
   * - VIN
     - left
     - y 240.495 to 242.095
     - metal 5
   * - VOUT
     - right
     - y 74.745 to 76.345
     - metal 5
   * - CLK
     - left
     - y 342.095 to 343.695
     - metal 5
   * - IBIAS
     - bottom
     - x 20.0 to 20.4
     - metal 3
   * - TRIM4
     - bottom
     - x 135.31 to 135.71
     - metal 3
   * - TRIM3
     - bottom
     - x 134.31 to 134.71
     - metal 3
   * - TRIM2
     - bottom
     - x 133.31 to 133.71
     - metal 3
   * - TRIM1
     - bottom
     - x 132.31 to 132.71
     - metal 3
   * - TRIM0
     - bottom
     - x 131.31 to 131.71
     - metal 3
   * - RANGE
     - right
     - y 111.315 to 112.915
     - metal 5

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
     - 54 to 75 ns (model parameter, sndr bench)

The acquisition time is the shortest lead of a full-scale input step
(0.15 V to VDD - 0.15 V or back) before the falling CLK edge for which the
held sample is within 1 mV of a sample of the same level taken without the
step, at that lead and every longer one. The acquisition bench tries leads
from 3 us down to 0.25 us in 0.25 us steps. Its figures, from the
acquisition bench of ``signoff run signoff/pippin.toml`` on the drawn macro,
every leaf extracted from its layout, are given below with the held error of
the step 1.0 us before the edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Acquisition (us)
     - Rising step (us)
     - Falling step (us)
     - Held error at 1.0 us, rising (mV)
     - Held error at 1.0 us, falling (mV)
   * - tt
     - 1.50
     - 1.50
     - 1.50
     - +16.6
     - -4.8
   * - ss_cold
     - 1.75
     - 1.50
     - 1.75
     - +7.3
     - -6.4
   * - sf_cold
     - 1.75
     - 1.50
     - 1.75
     - +6.9
     - -6.5
   * - ff_hot
     - 1.50
     - 1.50
     - 1.50
     - +45.1
     - -3.3
   * - fs_hot
     - 1.75
     - 1.75
     - 1.25
     - +50.6
     - -2.1

The project row acquisition_time holds these figures to the 3 us track,
which every corner meets with 1.25 us to spare. The row acquisition_margin
holds them to 1.5 us, half the track, so that a sample is right whatever
the buffer does at the edge. It is missed at ss_cold, sf_cold and fs_hot
with 1.75 us, and stands in signoff/pending. At a 1.5 us lead a falling
step is 1.24 mV off at ss_cold and 1.05 mV at sf_cold, and a rising step
1.48 mV at fs_hot.

At short leads the buffer is still moving when the switch opens. The input
pairs' tails then move on after the edge, and the hold node follows them by
about 0.17 through the pairs' gate capacitance, so the error grows steeply
below 1.5 us and is largest for a rising step at the hot corners. The plot
below shows the held error against the lead at tt and at ss_cold, one of the
three corners with the longest acquisition time.

.. figure:: img/held_error_lead.png

   Held error against the lead of a full-scale step, both directions, at tt
   and ss_cold (acquisition bench, drawn macro).

A step that lands near the N pair's edge settles more slowly than its size
suggests, because the Zener's control node ZG moves there on a small excess
of sense current (section 7). The crossover_step bench steps the input from
0.15 V and from 0.30 V to each level from 0.40 V to 0.64 V in 20 mV steps,
4 us into the hold before the track, and compares each held sample with the
same level converted after a period without a step. The worst of its 26
steps at each corner is given below, from the same run. The project row
crossover_settling holds it to 1 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst held error (mV)
     - Step
   * - tt
     - -0.26
     - 0.15 V to 0.48 V
   * - ss_cold
     - -0.56
     - 0.15 V to 0.54 V
   * - sf_cold
     - -0.72
     - 0.15 V to 0.50 V
   * - ff_hot
     - +0.05
     - 0.15 V to 0.58 V
   * - fs_hot
     - +0.05
     - 0.15 V to 0.64 V

The negative errors are ZG still moving when CLK falls, which pulls the P
tail and, through the P pair's gates, the floating hold node. The step's
own settling in the crossover leaves at most 0.05 mV at the hot corners.

4. Operation
============

While CLK is high the switch is on and HOLD follows VIN through the source's
10 kOhm. The hold capacitor is four cap_mim_m3_1 plates of 27.1 um a side,
5.94 pF at tt, 5.26 pF with the capacitors low and 6.67 pF with them high.
The extracted layout adds 0.28 pF of wiring from HOLD to VSS. With the
switch's on-resistance the time constant (10 kOhm + Ron) C_h of the plates
alone is 59 to 84 ns, and the staircase of the drawn macro in the sndr bench
measures 97 to 155 ns on a full-scale step (section 6.2). The kT/C noise of
the hold node in that bench is 26 uV RMS at tt and 30 uV at 85 C with the
capacitors low. The switch opens 54 to 75 ns after CLK falls, as the model's
block runs measure it at VDD/2, and VOUT is settled to its final value 3 us
later. The bootstrap drives the switch gate to about VIN + 0.8 VDD during
track, so its on-resistance stays between 1.1 and 2.9 kOhm over the range.
Every device of the bootstrap that sees the boosted node is a g5v0d10v5
thick-oxide device. The switch and its input device are nfet_01v8 and keep
their gate-source, gate-drain and drain-source voltages under 1.98 V.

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
supply ramp is within 0.31 mV of its input at every corner (startup row).

5. Characteristics
==================

Every figure in this section comes from ``signoff run signoff/pippin.toml``
on the committed netlists, at the worst of the corners tt (1.8 V, 27 C),
ss_cold and sf_cold (1.62 V, -20 C, passives high), ff_hot and fs_hot
(1.98 V, 85 C, passives low), with RANGE low. The transistor benches
simulate the drawn macro, in which every leaf (sampler, input stage, bias
mirror, summing stage, trim DAC, output stage and range select) is extracted
from its layout (capacitance only). The kit's sky130_fd_sc_hd__inv_1 that
drives CLK in the benches has no layout and runs from its SPICE netlist, so
signoff reports the rows of the clocked benches as met on the schematic.
Mismatch rows use 20 fixed seeds at tt. SNDR is judged on the model, whose
parameters come from block simulations on the same netlists at the same
corner. The rows of the 1.2 V range are given in section 9, and the figures
that drawing moves are compared with the schematic in section 11.

5.1 Specification rows
----------------------

The specification's binding rows are given below with the bench that
measures each. Every row is met in the sign-off run. The trimmed offset,
met over the sign-off run's 20 seeds at tt, is missed on slow dies at
1.62 V and -20 C (section 8).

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
     - 8.33 %
     - tt
     - gm
     - drawn macro
   * - Settling, 3 us into hold against the final value
     - 1 mV max
     - 0.058 mV
     - fs_hot
     - settle
     - drawn macro
   * - Phase margin, unity gain, 2 pF behind the filter
     - 55 deg min
     - 60.7 deg
     - ff_hot
     - loop
     - drawn macro
   * - Offset at 0.9 V after trim, 1.62 to 1.98 V, -20 to 85 C
     - 1.5 mV max
     - 0.88 mV; missed on slow dies (section 8)
     - tt, 20 seeds
     - trim
     - drawn macro
   * - Hold droop in 5 us
     - 0.5 mV max
     - 0.0081 mV
     - ff_hot
     - droop
     - drawn macro
   * - Supply current, bias included, reference excluded
     - 20 uA max
     - 11.61 uA
     - tt
     - current
     - drawn macro
   * - SNDR, 1.1 kHz 1.2 Vpp sine at 100 kS/s
     - 58 dB min
     - 65.99 dB
     - fs_hot
     - sndr
     - model, drawn macro
   * - Model against transistors, 50-sample ramp, RMS
     - 1 mV max
     - 0.073 mV
     - tt
     - model_match
     - model and drawn macro
   * - Held sample against input, six levels, typical
     - 10 mV max
     - 0.085 mV
     - tt
     - function
     - drawn macro
   * - Held sample against input, six levels
     - 10 mV max
     - 0.410 mV
     - fs_hot
     - function
     - drawn macro
   * - Held sample against input, third hold after a 10 us supply ramp
     - 10 mV max
     - 0.313 mV
     - fs_hot
     - startup
     - drawn macro

"Drawn macro" means every leaf, the sampler included, extracted from its
layout. The phase margin is the lowest of three input levels (0.15 V, VDD/2
and VDD - 0.15 V), one more than the row's description names, and it is
lowest at 0.15 V at every corner. The loop is broken at the inverting pair's
gates with BUF still driving them (section 7). The settle bench steps between 0.15 V and
1.45 V, as the row defines, and the acquisition bench covers full-scale
steps to VDD - 0.15 V.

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
     - 8.33 %, missed
     - tt
     - gm
   * - Supply current
     - 12 uA max
     - 11.61 uA, met
     - tt
     - current
   * - Untrimmed offset at 0.9 V, sigma
     - reported
     - 2.04 mV
     - tt, 20 seeds
     - trim
   * - Change of the trimmed offset from 0.15 V to VDD - 0.15 V
     - reported
     - 0.04 to 2.96 mV
     - tt, 20 seeds
     - trim

The gm deviation lies between 4.37 % (fs_hot) and 8.33 % (tt), so the 8 %
goal is missed at tt, ss_cold and sf_cold.

5.3 Project rows
----------------

The project adds the rows below to hold hazards that the specification's
rows leave open. Their limits follow from the timing, the 10-bit LSB and the
device ratings. The design rows (acquisition_margin, sndr_design,
phase_margin_design and phase_margin_crossover) hold margins that the
specification's rows do not ask for, and their 1.2 V counterparts are given
in section 9.3. Every row but acquisition_margin and model_table_hot is met.
Those two stand in signoff/pending with their figures (sections 3 and 6.4),
so the run ends in SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Bench
     - Source
   * - Stepped sample against the same level held without a step
     - 1 mV max
     - 0.144 mV
     - fs_hot
     - settle
     - drawn macro
   * - Sample stepped into the pairs' crossover before the track, against the level held without a step
     - 1 mV max
     - 0.722 mV
     - sf_cold
     - crossover_step
     - drawn macro
   * - Acquisition time, full-scale step
     - 3 us max
     - 1.75 us
     - ss_cold, sf_cold, fs_hot
     - acquisition
     - drawn macro
   * - Acquisition time with half the track to spare
     - 1.5 us max
     - 1.75 us, missed
     - ss_cold, sf_cold, fs_hot
     - acquisition
     - drawn macro
   * - Held error of a rising full-scale step 1.0 us before the edge
     - reported
     - +50.6 mV
     - fs_hot
     - acquisition
     - drawn macro
   * - Held error of a falling full-scale step 1.0 us before the edge
     - reported
     - -6.49 mV
     - sf_cold
     - acquisition
     - drawn macro
   * - Model against transistors at the largest held error, RMS
     - 1 mV max
     - 0.065 mV
     - fs_hot
     - model_match
     - model and drawn macro
   * - Model error with its table flattened over that of the full model
     - 1.5 min
     - 1.00, missed
     - fs_hot
     - model_match
     - model and drawn macro
   * - SNDR, design target
     - 64 dB min
     - 65.99 dB
     - fs_hot
     - sndr
     - model, drawn macro
   * - Phase margin at 0.15 V, VDD/2 and VDD - 0.15 V, design target
     - 60 deg min
     - 60.7 deg
     - ff_hot
     - loop
     - drawn macro
   * - Phase margin through the pairs' crossover, 13 levels from 0.4 V to 0.64 V
     - 55 deg min
     - 57.4 deg
     - fs_hot
     - loop
     - drawn macro
   * - Lowest unity-gain frequency through the pairs' crossover
     - reported
     - 0.70 MHz
     - fs_hot
     - loop
     - drawn macro
   * - Held error, largest minus smallest over the six levels
     - 1.76 mV max
     - 0.111 mV
     - ff_hot
     - function
     - drawn macro
   * - Top mirror, source-drain above saturation voltage at VDD - 0.15 V
     - 0.05 V min
     - 0.097 V
     - ff_hot
     - loop
     - drawn macro
   * - PMOS cascode, source-drain above saturation voltage at VDD - 0.15 V
     - 0.05 V min
     - 0.137 V
     - ff_hot
     - loop
     - drawn macro
   * - Summing-stage sinks, drain-source above saturation voltage, both range ends, codes 0 and 31
     - 0.05 V min
     - 0.063 V
     - sf_cold
     - loop
     - drawn macro
   * - gm deviation under mismatch
     - 15 % max
     - 11.71 %
     - tt, 20 seeds
     - gm
     - drawn macro
   * - Trim range, 15.5 mean steps, nominal devices
     - 6.4 mV min
     - 7.06 mV
     - ss_cold
     - trim
     - drawn macro
   * - Mean trim step, nominal devices
     - 0.5 mV max
     - 0.472 mV
     - fs_hot
     - trim
     - drawn macro
   * - Largest trim step, in mean steps
     - 1.75 max
     - 1.22
     - tt, 20 seeds
     - trim
     - drawn macro
   * - Smallest trim step, in mean steps
     - 0 min
     - 0.73
     - tt, 20 seeds
     - trim
     - drawn macro
   * - Largest terminal voltage of a 1.8 V sampler device
     - 1.98 V max
     - 1.852 V
     - fs_hot
     - sampler_stress
     - drawn macro
   * - Largest terminal voltage of a 5 V sampler device
     - 5.5 V max
     - 3.13 V
     - ff_hot
     - sampler_stress
     - drawn macro
   * - Held output 3 us after a 2 pF DAC from the far end of the range is joined
     - 1 mV max
     - 0.336 mV
     - sf_cold
     - kick
     - drawn macro
   * - Held output 3 us after a 2 pF DAC at the far end or mid-range is joined, 13 levels from 0.4 V to 0.64 V
     - 1 mV max
     - 0.258 mV
     - sf_cold
     - kick_crossover
     - drawn macro

The two held-error rows and the unity-gain frequency are reported and gate
nothing. The phase margins are read with the loop broken at the inverting
pair's gates, which BUF still drives (section 7). The trim figures are
taken at 1.8 V and 27 C with the corner's process, where the production trim
runs. At 85 C and 1.98 V the model's block runs measure a larger step
(0.514 mV at ff_hot and 0.516 mV at fs_hot), because gm falls with
temperature at a fixed tail current.

6. Model
========

6.1 Equations
-------------

The model, model/pippin_sh.sv, is one SystemVerilog module with real-valued
VIN and VOUT, CLK, TRIM[4:0] and RANGE. It runs in Icarus Verilog with a
10 ns step. While the switch is on, the hold node follows VIN with the track
time constant. The switch opens one aperture delay after CLK falls, and the
hold node then takes the pedestal of its level from a table against the
input, plus a kT/C noise draw, and droops at the table's rate. The buffer's
output BUF moves toward the range's gain (1, or the measured value near 2/3)
times the hold node plus the range's buffer error, which is the untrimmed
offset, the trim correction (TRIM - 15.5) times the mean step, the
nonlinearity from the range's own table and, in hold, a draw of the output
noise. It slews at the range's measured rate, up or down. In the 1.8 V range
it settles with the time constant 1/(2 pi f_u) of the loop's unity-gain
frequency, and VOUT follows BUF through a first-order filter with the
measured time constant of the divider and the load. In the 1.2 V range BUF
settles with the measured tail of the step, which is taken at VOUT and so
already holds the divider's pole, and VOUT is BUF. The draws come from a
fixed seed. Each step of the model is given below.

.. code-block:: text

    track        V_h <- V_h + (VIN - V_h) (1 - exp(-dt / tau_track))
    switch opens V_h <- V_h + P(V_h) + n_kTC
    hold         V_h <- V_h + D(V_h) dt
    target       V_t  = G V_h + V_os + s (TRIM - 15.5) + N(V_h) + n_out   (n_out in hold only)
    buffer       V_b <- V_b + clamp((V_t - V_b) (1 - exp(-dt / tau_settle)), -SR_fall dt, SR_rise dt)
    output       VOUT <- VOUT + (V_b - VOUT) (1 - exp(-dt / tau_filter))   (1.8 V range; VOUT = V_b at 1.2 V)

P, N and D are the pedestal, nonlinearity and droop interpolated from the
range's table. The table's levels are uneven, so the model resamples it once
at load time onto an even grid of 2048 points, and each step finds its place
by division.

The sndr and model_match command benches make the parameters at the bench's
own corner in one ngspice session. An ac run of the buffer with its loop
broken gives the unity-gain frequency at VDD/2, and the same run gives the
filter's time constant in the 1.8 V range from the -3 dB point of the
magnitude of v(vout)/v(buf). .noise of the buffer in unity gain gives its
integrated output noise at VOUT from 100 Hz to 100 MHz at 0.15 V, VDD/2 and
the top of each range, and writes the density at VDD/2. A slow ramp of the
buffer alone in unity gain, 100 us from 0.15 V to VDD - 0.15 V, finds two
edges from the slope of the P tail's voltage against the input. The pairs'
crossover is the lowest slope below VDD/2, where the Zener hands the tail
current over, and the P pair's edge is the last input near the top at which
the slope is still 0.5. At a high supply the P pair can conduct to the top
of the ramp, and then has no edge.

A staircase transient of the whole macro in each range holds 13 evenly
spaced levels from 0.15 V to the top of the range, and five more at -45,
-15, +15, +45 and +75 mV about each edge, of which a level within 10 mV of
one already kept is dropped (pedestal, droop and nonlinearity at each). It
steps full scale down and up at track start (slew rates, settling, track
time constant), holds the middle level at codes 0 and 31 (trim step, taken
on VOUT less the hold node) and ramps through its last edge (aperture
delay). The 1.2 V range's gain comes from the end levels of its staircase,
and the hold and load capacitances are read from the netlist at the corner.
No parameter is typed in or kept from an earlier run.

The noise is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The model draws the
largest of the three levels' noise at every level, and the hold capacitor's
kT/C at every sample. The kit's res_high_po models make thermal noise in
.noise on this machine, so the divider's share at the load is already in the
buffer's output noise, in both ranges. Every session checks this on a lone
res_high_po_0p69 with 2 pF, whose output noise came to 0.994 to 0.995 of
kT/C in the sign-off run. The bench adds a resistor's kT/C by hand only where
that check finds none, and fails where it finds part of it (Pippin-hold
failure log, section 9.2).

6.2 Parameters
--------------

The model's parameters at each corner, from the sndr bench of the sign-off
run (drawn macro), are given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - sf_cold
     - ff_hot
     - fs_hot
   * - Track time constant (ns)
     - 115.7
     - 155.4
     - 140.8
     - 97.0
     - 107.3
   * - Aperture delay at VDD/2 (ns)
     - 56.9
     - 74.9
     - 59.4
     - 53.6
     - 61.2
   * - Unity-gain frequency at VDD/2 (MHz)
     - 1.061
     - 1.352
     - 0.998
     - 0.895
     - 0.869
   * - Settling time constant, 1.8 V range (ns)
     - 150
     - 118
     - 159
     - 178
     - 183
   * - Filter time constant, 1.8 V range (ns)
     - 283
     - 351
     - 355
     - 224
     - 221
   * - Slew rate up / down, 1.8 V range (V/us)
     - 1.25 / 1.49
     - 1.00 / 1.04
     - 0.99 / 1.01
     - 1.53 / 2.07
     - 1.49 / 2.04
   * - Slew rate up / down, 1.2 V range (V/us)
     - 0.82 / 0.98
     - 0.66 / 0.69
     - 0.65 / 0.67
     - 0.99 / 1.29
     - 0.98 / 1.27
   * - Settling time constant, 1.2 V range (ns)
     - 315
     - 360
     - 353
     - 255
     - 247
   * - Gain, 1.2 V range
     - 0.66677
     - 0.66678
     - 0.66677
     - 0.66684
     - 0.66689
   * - Untrimmed offset at VDD/2, 1.8 V / 1.2 V range (mV)
     - -0.021 / 0.026
     - -0.017 / -0.000
     - 0.016 / 0.008
     - -0.058 / -0.058
     - -0.327 / -0.250
   * - Mean trim step at the corner's supply and temperature, 1.8 V range (mV)
     - 0.462
     - 0.410
     - 0.412
     - 0.514
     - 0.516
   * - Hold capacitance (pF)
     - 6.23
     - 6.95
     - 6.95
     - 5.54
     - 5.54
   * - Load capacitance (pF)
     - 2.00
     - 2.24
     - 2.24
     - 1.77
     - 1.77
   * - kT/C noise of the hold node (uV RMS)
     - 25.8
     - 22.4
     - 22.4
     - 29.9
     - 29.9
   * - Pairs' crossover (V)
     - 0.500
     - 0.565
     - 0.515
     - 0.450
     - 0.520
   * - P pair's edge (V)
     - 1.233
     - 0.889
     - 0.841
     - 1.590
     - 1.638
   * - Table levels, 1.8 V range
     - 21
     - 22
     - 20
     - 21
     - 21

The settling time constant of the 1.8 V range is 1/(2 pi f_u). The step's
own settling tail in that range, 207 to 346 ns, is written to the bench's
log and not used, because it holds the filter's pole, which the model adds
by itself. The hold capacitance is that of the four MIM plates and the
extracted wiring from HOLD to VSS, 0.28 pF at every corner.

6.3 SNDR and noise
------------------

The sndr bench runs the model with a 1.1 kHz, 1.2 Vpp sine centred at VDD/2
for 1000 samples at 100 kS/s, exactly 11 cycles, in each range, and takes
the FFT without a window. Signal is the bin at 11 cycles, and every other
bin but DC is noise and distortion. The buffer's integrated output noise at
VOUT is given at 0.15 V, VDD/2 and the top of the range, as estimated by
.noise with the resistors' own noise in it. The figures at each corner are
given below. Each corner's bench took 71 to 99 s in two sign-off runs, over
its budget of a minute (section 13).

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise, 1.8 V range, low / mid / top (uV RMS)
     - Noise, 1.2 V range, low / mid / top (uV RMS)
     - SNDR, 1.8 V range (dB)
     - Largest spur, 1.8 V range (dBc at kHz)
     - SNDR, 1.2 V range (dB)
     - Largest spur, 1.2 V range (dBc at kHz)
   * - tt
     - 144 / 157 / 126
     - 103 / 112 / 82
     - 68.88
     - -89.3 at 47.1
     - 68.29
     - -88.6 at 47.1
   * - ss_cold
     - 118 / 122 / 103
     - 88 / 93 / 73
     - 71.02
     - -91.5 at 47.1
     - 69.86
     - -90.2 at 47.1
   * - sf_cold
     - 105 / 111 / 101
     - 79 / 84 / 71
     - 71.73
     - -90.8 at 2.2
     - 70.70
     - -89.1 at 2.2
   * - ff_hot
     - 196 / 209 / 162
     - 137 / 145 / 127
     - 66.40
     - -86.7 at 47.1
     - 66.07
     - -86.4 at 47.1
   * - fs_hot
     - 203 / 220 / 158
     - 141 / 151 / 129
     - 65.99
     - -86.3 at 47.1
     - 65.73
     - -86.0 at 47.1

The noise sets the SNDR at every corner, and no spur rises above -86.0 dBc.
The divider filters the buffer's noise in both ranges, so the noise at VDD/2
in the 1.8 V range is 157 uV at tt and 220 uV at fs_hot, where the buffer
without a filter gave 316 uV at tt (Pippin-hold design review, section 9,
D2). The 1.2 V range's largest noise is 0.69 to 0.77 of the 1.8 V range's,
close to its gain of 2/3, and its SNDR lies 0.3 to 1.2 dB lower. The planted fault
bootstrap_bottom_to_vss, which ties the bootstrap's bottom plate to VSS
during track, gives 6.8 to 9.6 dB over the five corners in the sign-off
run's fault check and fails the row.

The output noise density at VDD/2 in both ranges is plotted below at tt and
at fs_hot, the corner with the lowest SNDR.

.. figure:: img/noise_density.png

   Output noise density at VOUT at VDD/2, buffer in unity gain, 1.8 V and
   1.2 V range, tt and fs_hot (.noise in the sndr bench, drawn macro).

6.4 Agreement with the transistors
----------------------------------

The model_match bench runs a ramp from 0.15 V to the top of each range over
50 samples on the transistors and on the model, with the model's noise
draws off because the transient has none, and compares the held samples.
It runs the model a second time with its tables flattened (the middle
level's pedestal at every level and no nonlinearity) to show how much of the
held error's bend the tables carry. The project repeats the bench at
fs_hot, where the held error is largest. The figures from the sign-off run
(model and drawn macro) are given below, in mV.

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
     - 0.073
     - 0.27
     - 0.48
     - 0.080
     - 0.048
     - 0.18
     - 0.25
     - 0.057
   * - fs_hot
     - 0.065
     - 0.15
     - 0.68
     - 0.065
     - 0.029
     - 0.09
     - 0.32
     - 0.036

The largest differences fall at the pairs' crossover, where the
transistors' held error dips by about 0.2 mV near 0.49 V at fs_hot and the
model's table, with its extra levels about the crossover, dips by only
0.03 mV. The largest held error lies at the crossover too at tt, and at
1.83 V at fs_hot. With the
tables flattened the error is 1.00 times that of the full ones at fs_hot in
the 1.8 V range and 1.21 times in the 1.2 V range, against the project's
1.5, so the rows model_table_hot and range12_model_table_hot are missed and
stand in signoff/pending. The tables no longer carry a bend that the
transistors show. At tt the ratios are 1.09 and 1.20.
The bench took 127 to 151 s at the two corners in two sign-off runs.

7. Input stage and loop
=======================

The input stage and the loop are described further by the figures below,
from the gm and loop benches of the sign-off run (drawn macro), in the
1.8 V range.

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
     - 8.59
     - 1.25
     - 0.51
     - 0.65
     - 66.0
     - 0.068
   * - ss_cold
     - 9.61
     - 0.92
     - 0.55
     - 1.00
     - 72.8
     - 0.069
   * - sf_cold
     - 9.80
     - 0.86
     - 0.50
     - 0.91
     - 76.8
     - 0.063
   * - ff_hot
     - 7.64
     - 1.60
     - 0.46
     - 0.55
     - 57.7
     - 0.065
   * - fs_hot
     - 7.48
     - 1.66
     - 0.51
     - 0.38
     - 56.7
     - 0.072

The P edge is the common-mode voltage above the crossover of the pairs at
which the P pair's gm has fallen to half of its value there, and the N edge
is the same below it for the N pair. The loop's unity-gain frequency is
lowest at VDD - 0.15 V at fs_hot, 0.38 MHz, below the 0.7 MHz that the
settling budget assumed. The settle bench still settles to 0.058 mV there.
The sink margin is the smallest drain-source voltage above saturation of
the summing stage's NMOS sinks, on both sides, at 0.15 V and VDD - 0.15 V,
with the trim code at 0 and at 31. The NMOS cascode's gate diode stands on
a copy of the sinks' source resistors, so the folding nodes follow the
sinks' source across corners.

While the N pair is off, the Zener's control node ZG rests on a clamp near
INN + \|Vtp\|, whose gate is on the inverting input and whose body is on
VDD. That is 0.08 V above the level that ZG needs at the N pair's edge at
tt and 0.27 V at sf_cold, so a step that lands on the edge leaves ZG little
to slew (section 3), and the body effect keeps the clamp off in the plateau
at 85 C.

The loop bench breaks the loop at the inverting pair's gates, which BUF
still drives in use, and reads it by voltage and by current injection
(Middlebrook). HOLD floats on the sampler's capacitors with CLK low, as in
hold, because the pairs' gates couple it to the moving tails, and a 1 GH
choke sets only its operating point. The bench reads the phase margin at
0.15 V, VDD/2 and the top of each range, and at 13 input levels from 0.4 V
to 0.64 V in 20 mV steps through the pairs' crossover, where the Zener
hands the tail current from one pair to the other. The margins of both
ranges are given below, the crossover's with the input level at which it is
lowest, and with the lowest unity-gain frequency through the crossover.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.8 V range, ends and VDD/2 (deg)
     - 1.8 V range, crossover (deg at V)
     - 1.2 V range, ends and VDD/2 (deg)
     - 1.2 V range, crossover (deg at V)
     - Lowest unity-gain frequency in the crossover, 1.8 V / 1.2 V range (MHz)
   * - tt
     - 74.6
     - 69.8 at 0.46
     - 75.5
     - 70.0 at 0.46
     - 0.90 / 0.95
   * - ss_cold
     - 75.1
     - 64.8 at 0.52
     - 72.9
     - 56.9 at 0.52
     - 1.33 / 1.67
   * - sf_cold
     - 77.1
     - 72.4 at 0.48
     - 73.8
     - 62.2 at 0.48
     - 0.97 / 1.34
   * - ff_hot
     - 60.7
     - 57.4 at 0.40
     - 62.8
     - 59.1 at 0.40
     - 0.74 / 0.76
   * - fs_hot
     - 64.1
     - 57.4 at 0.52
     - 66.4
     - 60.8 at 0.52
     - 0.70 / 0.73

Every margin is lowest at 0.15 V at the range ends. The Miller capacitors
are 0.7 pF with zero resistors of six res_high_po_0p35 L 40.8 segments in
series, 249 kOhm at tt on a DC operating point, which place the zero near
0.9 MHz. The input stage's gm is 1.4 times higher at -20 C than at 85 C at
a fixed tail current, so a larger resistor speeds the hot corners and costs
margin at the cold ones, where the loop would cross unity on the flat
stretch that the zero makes above 1 MHz. The resistor is set where ff_hot
keeps 60 degrees at the range ends and ss_cold 55 degrees through the
1.2 V range's crossover (Pippin-hold failure log, section 9.15).

The summing stage's left branch carries only the NMOS of the floating
class-AB control, which takes the whole branch current, so the node Y stays
at a low impedance at every input level. With the PMOS of the control
beside it, that PMOS took the whole branch below the crossover and Y
floated, which put a slow pole in the inverting side's signal and left the
loop slow through the crossover at the hot corners. On the schematic at ss
and sf, 1.98 V and -20 C, the loaded loop keeps at least 63.0 degrees
(``signoff sim --schematic`` of the loop bench). The Zener's own
regulation loop, broken on a copy of the input stage by ``make zener-loop``
on the schematic, has 70.2 to 72.5 degrees of margin at 1.7 to 2.4 MHz
over the five corners.

8. Trim
=======

The trim step with nominal devices is given below, from the trim bench of
the sign-off run (drawn macro). The sweep always runs at 1.8 V and 27 C,
and the corner sets the process. The unit current is the trim DAC's mean
step from its own configuration (signoff/pippin_trim.toml), with a 62.5 nA
line at the corner's supply and temperature, because the macro's bench
cannot probe a device of the drawn DAC.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step (mV)
     - Range (mV)
     - Unit (nA)
     - Largest DNL (step)
     - P share of gm at 0.9 V, 1.62 V, -20 C
   * - tt
     - 0.461
     - 7.14
     - 1.931
     - 0.003
     - 0.42
   * - ss_cold
     - 0.455
     - 7.06
     - 1.912
     - 0.055
     - 0.29
   * - sf_cold
     - 0.458
     - 7.09
     - 1.922
     - 0.081
     - 0.17
   * - ff_hot
     - 0.471
     - 7.30
     - 1.949
     - 0.154
     - 0.45
   * - fs_hot
     - 0.472
     - 7.31
     - 1.941
     - 0.002
     - 0.48

On the previous design the larger DNL at ss_cold and ff_hot was traced to
the bench, not the DAC. Each code's run starts from an operating point in
which the switch is off and the hold node floats, at some codes that point
left the hold node far from its level, and the second conversion, which the
bench holds, kept about 0.1 mV of that start (Pippin-hold failure log,
section 4.9). The DNL of 0.154 step at ff_hot in this run has not been
traced again.

The untrimmed offset sigma over the 20 seeds of the sign-off run is 2.04 mV
at tt, so three sigma, 6.1 mV, lies inside the trim range of 7.06 to
7.31 mV. It was 2.74 mV over the same seeds before the summing stage's left
branch kept only the control's NMOS (Pippin-hold failure log, section
9.15). The untrimmed offsets of the 20 seeds span -4.43 to +5.17 mV. The
largest, seed 7, takes code 5 and trims to 0.88 mV, the worst of the
offset_trimmed row. The split of the sigma between the input pairs, the
sinks and the top mirror (``make offset-split``) has not been rerun since
the mirror was halved.

At sf_cold the P pair carries only 17 % of the gm at 0.9 V, 1.62 V and
-20 C, and at ss_cold 29 %, so the offset at that check point moves toward
the N pair's own offset by the drop of that share times the difference of
the pairs' offsets. The input pairs are drawn at 289 um2 (P) and 64 um2 (N)
a device, which holds that difference. The top mirror's current rises there
as the N pair takes the tail, and with it the mirror's share of the offset,
the largest, while the trim step, a fixed fraction of the tail current over
the pairs' gm, falls at -20 C, where that gm rises.

**The trimmed offset is missed on slow dies at 1.62 V and -20 C.** A die on
ss transistors, trimmed at 1.8 V and 27 C, holds -2.00 mV there, and
-2.43 mV on sf transistors, against 1.5 mV (Pippin-hold design review,
section 12, row M4, drawn macro). The trim bench, run with its own 20
seeds at ss_cold, sf_cold and fs_hot by ``make trim-corners`` on the drawn
macro outside CI, draws no such die, and its figures are below. Three
repairs failed other rows (Pippin-hold failure log, section 9.16), and the
miss stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - sf_cold
     - fs_hot
   * - Offset after trim, 20 seeds
     - 0.10 to 1.26 mV
     - 0.10 to 1.38 mV
     - 0.12 to 0.76 mV
   * - Untrimmed offset sigma at 1.8 V and 27 C, 20 seeds
     - 2.13 mV
     - 2.23 mV
     - 1.88 mV
   * - Untrimmed offset, 20 seeds
     - -4.66 to 5.40 mV
     - -4.88 to 5.60 mV
     - -4.09 to 4.80 mV
   * - Chosen code, 20 seeds
     - 4 to 26
     - 4 to 26
     - 6 to 24
   * - P share of gm at 0.9 V, 1.62 V, -20 C
     - 0.26 to 0.31
     - 0.16 to 0.18
     - 0.42 to 0.56

The worst seed at ss_cold is sample 14 (+3.13 mV untrimmed, code 9) with
1.26 mV, and at sf_cold sample 7 (+5.60 mV, code 4) with 1.38 mV, each at
1.62 V and -20 C.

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
   * - Divider
     - three units, each eight res_high_po_0p69 L 53 in series, 204 kOhm at tt
     - one unit from BUF to VOUT, two from VOUT to the foot DBOT
   * - Transmission gate
     - nfet_01v8_lvt W 0.84 L 0.5, pfet_01v8_lvt W 1.75 L 0.5
     - joins BUF to DBOT while RANGE is low
   * - Bottom switch
     - nfet_01v8 W 4 L 0.25
     - closes DBOT to VSS while RANGE is high
   * - RANGE inverter
     - nfet_01v8 W 0.42, pfet_01v8 W 0.84, L 0.15
     - drives the gate's NMOS

Equal units set the ratio by matching alone, and the bottom switch has its
full gate drive, so its on-resistance adds about 0.03 % to the gain. Nothing
sits in the upper leg, where a device above VOUT would lack gate drive at
1.62 V and bend the gain at the top of the range. On the schematic's
operating point at tt the Thevenin resistance at VOUT is 2/9 of the
0.61 MOhm total, 136 kOhm. A converter's DAC joined at the falling edge
recovers through it alone, with a time constant of 0.27 us at tt and 2 pF.
The divider draws the voltage of BUF over its total, 1.5 uA at 0.9 V in and
2.70 uA at the top of the range at tt.

With RANGE low the same divider is the 1.8 V range's output filter. The
bottom switch is off and the gate ties DBOT to BUF, so VOUT sees the upper
leg in parallel with the lower leg and the gate. That is 137 kOhm at tt
(filter_resistance, ``signoff run signoff/pippin_range.toml`` on the drawn
block), and with the 2 pF load it makes a pole near 0.6 MHz. The filter's
time constant at the corners is given in section 6.2. No DC current flows in
either leg, so VOUT equals BUF at DC. The bottom switch's leakage at 85 C is
drawn through the gate, not through the resistors, and moves VOUT by 2.8e-5
mV at most (filter_leakage, ff_hot), against the row's 0.1 mV. The gate sits
in series with the 0.41 MOhm lower leg, so its own resistance adds only a
ninth of itself to the filter.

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
signoff/pippin.toml`` (drawn macro, and the model with parameters from block
simulations on the same netlists, for SNDR and the match). The kick rows
join a 2 pF DAC, precharged to the far end of the range, to VOUT through a
kit transmission gate at the falling edge, and the 1.8 V range has its own
kick row. None of these rows is locked, and every one but the model's
flattened-table row is met (section 6.4).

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
     - 0.147 mV
     - tt
     - range12_function
     - drawn macro
   * - Held sample against 2/3 of the input, staircase
     - 6.7 mV max
     - 0.243 mV
     - fs_hot
     - range12_function
     - drawn macro
   * - Gain against 2/3, from the end levels
     - 0.5 % max
     - 0.032 %
     - fs_hot
     - range12_function
     - drawn macro
   * - Gain against 2/3 under mismatch
     - 0.5 % max
     - 0.403 %
     - tt, 20 seeds
     - range12_function
     - drawn macro
   * - Held-error spread about the gain line
     - 1.17 mV max
     - 0.058 mV
     - ff_hot
     - range12_function
     - drawn macro
   * - Settling, 3 us into hold, 0.15 V to 1.45 V steps
     - 0.67 mV max
     - 0.038 mV
     - fs_hot
     - range12_settle
     - drawn macro
   * - Held output 3 us after a 2 pF DAC from the far end of the range is joined
     - 0.67 mV max
     - 0.171 mV
     - tt
     - range12_kick
     - drawn macro
   * - Phase margin with the divider and 2 pF, both ends of the range
     - 55 deg min
     - 62.8 deg
     - ff_hot
     - loop
     - drawn macro
   * - The same, design target
     - 60 deg min
     - 62.8 deg
     - ff_hot
     - loop
     - drawn macro
   * - Phase margin through the pairs' crossover, 13 levels from 0.4 V to 0.64 V
     - 55 deg min
     - 56.9 deg
     - ss_cold
     - loop
     - drawn macro
   * - Lowest unity-gain frequency through the pairs' crossover
     - reported
     - 0.73 MHz
     - fs_hot
     - loop
     - drawn macro
   * - First held sample after RANGE changes, against the new range held steady
     - 0.67 mV max
     - 0.001 mV
     - tt
     - range_change
     - drawn macro
   * - Supply current, VIN 0.9 V
     - 20 uA max
     - 12.71 uA
     - tt
     - range12_current
     - drawn macro
   * - Supply current, stretch goal
     - 14 uA max
     - 12.71 uA, met
     - tt
     - range12_current
     - drawn macro
   * - SNDR, 1.1 kHz 1.2 Vpp sine
     - 58 dB min
     - 65.73 dB
     - fs_hot
     - sndr
     - model, drawn macro
   * - SNDR, design target
     - 64 dB min
     - 65.73 dB
     - fs_hot
     - sndr
     - model, drawn macro
   * - Model against transistors, 50-sample ramp, RMS
     - 0.67 mV max
     - 0.048 mV
     - tt
     - model_match
     - model and drawn macro
   * - The same where the held error is largest
     - 0.67 mV max
     - 0.029 mV
     - fs_hot
     - model_match
     - model and drawn macro
   * - Model error with its table flattened over that of the full model
     - 1.5 min
     - 1.21, missed
     - fs_hot
     - model_match
     - model and drawn macro

The held error in the 1.2 V range is VOUT minus two thirds of the input.
The gain is taken from the staircase's end levels, and the spread is the
largest minus the smallest held error about the line through them. The
mismatch row takes the same gain over 20 seeds at tt, because the divider's
units match by area and layout. The phase margin rows read 0.15 V, VDD/2
and the top of the range, and the crossover row the 13 levels of section 7,
on the loop broken at the inverting pair's gates (section 7).
The supply current at 0.9 V in is 1.10 uA above that of the 1.8 V range,
where the divider carries no current, while the divider alone carries about
1.5 uA here. The buffer's noise at VOUT in this range is given with the
SNDR in section 6.3. The worst kick is at tt.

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
on the drawn macro, every leaf extracted from its layout. The run covers
five corners that cross the ranges in ways the signed-off corners do not.
They are ff and fs at 1.62 V and 85 C with passives low, ss at 1.98 V and
-20 C with passives high, ss at 1.62 V and -20 C with passives low, and ff
at 1.98 V and 85 C with passives high. The trim, acquisition, crossover
step and model benches were not run at these corners. The worst figures are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - gm deviation
     - 15 % max
     - 10.69 %
     - ss, 1.98 V, -20 C
   * - Settling
     - 1 mV max
     - 0.078 mV
     - fs, 1.62 V, 85 C
   * - Stepped against repeated sample
     - 1 mV max
     - 0.100 mV
     - fs, 1.62 V, 85 C
   * - Phase margin
     - 55 deg min
     - 60.6 deg
     - ff, 1.62 V, 85 C
   * - Phase margin through the pairs' crossover
     - 55 deg min
     - 57.0 deg
     - fs, 1.62 V, 85 C
   * - Droop
     - 0.5 mV max
     - 0.0075 mV
     - ff, 1.98 V, 85 C, passives high
   * - Held sample against input
     - 10 mV max
     - 0.31 mV
     - fs, 1.62 V, 85 C
   * - Held-error spread
     - 1.76 mV max
     - 0.10 mV
     - ff, 1.98 V, 85 C, passives high
   * - Third hold after the supply ramp
     - 10 mV max
     - 0.20 mV
     - fs, 1.62 V, 85 C
   * - Largest 1.8 V sampler terminal voltage
     - 1.98 V max
     - 1.851 V
     - ff, 1.98 V, 85 C, passives high
   * - Kick, 1.8 V range
     - 1 mV max
     - 2.24 mV, missed
     - ff, 1.98 V, 85 C, passives high
   * - Kick in the pairs' crossover, 1.8 V range
     - 1 mV max
     - 0.240 mV
     - ff, 1.98 V, 85 C, passives high
   * - 1.2 V range, held sample against 2/3 of the input
     - 6.7 mV max
     - 0.21 mV
     - ss, 1.62 V, -20 C, passives low
   * - 1.2 V range, gain error
     - 0.5 % max
     - 0.029 %
     - fs, 1.62 V, 85 C
   * - 1.2 V range, held-error spread about the gain line
     - 1.17 mV max
     - 0.087 mV
     - ff, 1.62 V, 85 C
   * - 1.2 V range, settling
     - 0.67 mV max
     - 0.050 mV
     - fs, 1.62 V, 85 C
   * - 1.2 V range, kick
     - 0.67 mV max
     - 0.121 mV
     - ff, 1.62 V, 85 C
   * - 1.2 V range, phase margin
     - 55 deg min
     - 62.8 deg
     - ff, 1.62 V, 85 C
   * - 1.2 V range, phase margin through the crossover
     - 55 deg min
     - 59.2 deg
     - ff, 1.62 V, 85 C
   * - First sample after a range change
     - 0.67 mV max
     - 0.005 mV
     - fs, 1.62 V, 85 C

Every row holds but the 1.8 V range's kick at ff, 1.98 V and 85 C with
passives high, where a DAC at 0.15 V joined to a sample at 1.83 V leaves
VOUT 2.24 mV high 3 us into hold. The output stage, 0.15 V from VDD,
sources the DAC's charge through the 1.8 V range's filter, and BUF
overshoots (Pippin-hold failure log, section 9.12). Before the filter the
charge came through the gate alone and the crossing held. Every
signed-off corner holds 0.34 mV on the drawn macro in the sign-off run. The
run's configuration (runs/crossings.toml) gives the function and startup
benches no printed unit, so signoff lists those two rows as not measured,
and their figures above are read from the benches' own output.

11. Layout
==========

11.1 Leaves
-----------

Every leaf of the macro is drawn by a short Magic Tcl script,
layout/CELL.tcl, from the kit's device generators. The scripts share one
file of drawing procedures, layout/pippin_draw.tcl, which places
single-device cells in rows with dummies, each row in its own guard ring,
and runs every net in the channel of its row and a metal 3 riser. The rows
and matching of each leaf are described in Pippin-hold layout, section 2.
The divider's units are drawn as eight series segments each and the zero
resistors as six, so that the range select and the output stage are no
taller than their neighbours. The bias mirror's 14 filter capacitors stand
in a grid of two rows of seven above its transistor rows.

Each leaf has its own configuration of kind analog, with the five corners
of the macro and its own rows on a bench that holds that leaf alone. DRC in
Magic and in the kit's KLayout deck, netgen LVS and the capacitance
extraction pass in each, and every one ends in SIGNOFF PASS. The areas and
block rows are given below, from ``signoff run signoff/CELL.toml`` in the
CI run on a fresh clone. The area is the bounding box of the leaf's cell,
and the block rows are simulated on the extracted layout.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Area (um2)
     - Wiring (fF)
     - Block row
     - Limit
     - Worst
     - Corner
   * - pippin_sampler
     - 9,805
     - 477
     - largest Vgs, Vgd or Vds of a 1.8 V device
     - 1.98 V max
     - 1.852 V
     - fs_hot
   * -
     -
     -
     - largest terminal voltage of a thick-oxide device
     - 5.5 V max
     - 3.131 V
     - ff_hot
   * - pippin_inp
     - 14,025
     - 927
     - gm deviation from its mean, with the drawn bias mirror
     - 15 % max
     - 8.33 %
     - tt
   * - pippin_bias
     - 22,351
     - 1,282
     - line current against its design ratio
     - 5 % max
     - 4.14 %
     - fs_hot
   * - pippin_sum
     - 59,263
     - 1,382
     - sink drain-source voltage above saturation, folding nodes
     - 0.05 V min
     - 0.078 V
     - sf_cold
   * - pippin_trim
     - 19,962
     - 746
     - mean DAC step from a 62.5 nA line
     - 1.837 to 2.225 nA
     - 1.912 nA
     - ss_cold
   * - pippin_out
     - 5,660
     - 207
     - quiescent current from the class-AB loop
     - 1.6 to 6.4 uA
     - 2.58 uA
     - sf_cold
   * - pippin_range
     - 8,351
     - 199
     - divider gain against 2/3
     - 0.1 % max
     - 0.031 %
     - fs_hot
   * -
     -
     -
     - BUF less VOUT at DC in the 1.8 V range
     - 0.1 mV max
     - 2.8e-5 mV
     - ff_hot
   * -
     -
     -
     - filter resistance from BUF to VOUT in the 1.8 V range
     - 133 to 160 kOhm
     - 136.6 kOhm
     - tt

Folding and the grid changed three outlines, as listed below (bounding
boxes from signoff's area figure before and after). The output stage's
figure after folding is that of its present zero resistors, six segments
of L 40.8.

.. list-table::
   :header-rows: 1

   * - Leaf
     - One-piece resistors, capacitor column (um)
     - Folded, capacitor grid (um)
   * - pippin_range
     - 20.6 by 465.2 (9,587 um2)
     - 76.4 by 109.4 (8,351 um2)
   * - pippin_out
     - 50.8 by 330.8 (16,788 um2)
     - 61.8 by 91.6 (5,660 um2)
   * - pippin_bias
     - 260.5 by 336.0 (87,521 um2)
     - 234.2 by 95.4 (22,351 um2)

The segments' heads raise the folded resistors. From an operating point of
the schematics at tt, a divider unit is 203.9 kOhm against 200.2 kOhm in
one piece. The 1.8 V
range's filter resistance rose from 134.2 to 136.6 kOhm (range select's
configuration, tt).

11.2 Sampler
------------

The sampler's four hold plates stand in a 2 by 2 square whose top plates
(HOLD) are joined in metal 4 inside the square, with the bottom plates on
VSS, so that the bottom plate screens HOLD from the substrate. HOLD leaves
the square once, on one metal 4 strap across the riser bus to the switch's
drain and a short riser at the leaf's right edge, which faces the input
stage. No clock-phase net (CLK, CKB, CK, CKD, GATE, TOP, BOTTOM, LINK,
CHARGE) runs beside it. The sixteen thick-oxide devices stand in three rows
inside the thick-oxide marker and medium-voltage guard rings, and the
switch and MIN in a row of their own outside the marker.

The hold node's extracted capacitance and the pedestal are given below.
The capacitances are from ``signoff extract signoff/pippin_sampler.toml
pippin_sampler`` and from the whole macro's extraction in the CI run. The
pedestal is the hold node 0.5 us after the falling edge less the input,
over the model's table levels in the 1.8 V range, from the sndr bench of
the CI run on the drawn macro, and at ff_hot also from the same bench with
the sampler on its schematic (no wire loads), run alone.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - HOLD to GATE, wiring (sampler extracted)
     - 0.083 fF, beside the switch's own gate overlap
   * - HOLD to VSS, wiring (sampler extracted)
     - 285 fF, beside the four 27.1 um plates
   * - HOLD to VIN, wiring (whole macro extracted)
     - 2.07 fF
   * - HOLD to BUF, wiring (whole macro extracted)
     - 19.2 fF, most of it in the input stage
   * - Pedestal at tt (drawn macro)
     - -0.266 to -0.229 mV
   * - Pedestal at ff_hot (drawn macro)
     - -0.344 to -0.281 mV
   * - Pedestal at ff_hot (sampler on its schematic)
     - -0.352 to -0.300 mV
   * - Pedestal over the five corners (drawn macro)
     - -0.344 to -0.170 mV

Note that Magic's extraction counts the metal 4 over metal 3 under every
MIM top plate as wiring capacitance beside the MIM device's own value, so
the 285 fF to VSS (4.8 % of the hold capacitance) may count part of the
plates twice. The wiring on GATE and CHARGE lowers the boost, which is
3.07 V at ff_hot extracted against 3.48 V on the schematic (sampler's
configuration, sampler_stress bench), and the aperture delay at tt is
57 ns extracted against 46 ns on the schematic (sndr bench). The held
figures that the sampler moves are within 0.05 mV of those with the
sampler on its schematic (function and settle at tt, droop at ff_hot, kick
at sf_cold and startup at fs_hot, one run each).

11.3 Top cell
-------------

The top cell, pippin_sh, is drawn by layout/pippin_sh.tcl, which reads the
leaves' GDS and places them from their bounding boxes. The summing stage,
the tallest leaf, stands full height in the middle. Left of it the sampler
and the input stage sit side by side over the bias mirror, which sits over
the trim DAC, and right of it the output stage sits over the range select.
The sampler stands at the left edge with VIN and CLK, the range select at
the right edge with VOUT and RANGE, and IBIAS and TRIM4 to TRIM0 reach the
bottom edge. The outline is 546.955 by 346.320 um, 189,420 um2 against the
200,000 um2 row, and the extracted wiring of the whole macro is 6,082 fF.

Every net between leaves is one strap of one or two metal 5 segments on a
track that the script lists, landed on the leaves' metal 3 risers through
via stacks. HOLD is 21 um long. CLK runs only along the top edge above the
sampler, away from HOLD, GP, GN and the input stage's outputs, and TRIM_N
runs at the bottom away from every clocked net. VDD and VSS each run on
three 5 um metal 5 straps from the left edge, joined by 5 um metal 4 spines
in the left margin. The macro's peak supply current, 127.7 uA at ff_hot
(from a transient of the extracted leaves, run once and not kept in the
project), drops at most 0.46 mV along them, by hand at 36 mOhm a square. The strap list and the supply landings are given in
Pippin-hold layout, section 4.

The whole macro has its own configuration, signoff/pippin_sh.toml, which
extracts pippin_sh flat from its GDS with the wiring between the leaves and
checks DRC, LVS against every level of the netlist, and the LEF. Its benches
hold pippin_sh alone and include no level of the hierarchy. The figures
below are from ``signoff run signoff/pippin_sh.toml``, next to the same
rows of ``signoff run signoff/pippin.toml``, in which each leaf
is extracted alone and the levels above are netlists.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, whole macro extracted (mV)
     - Settling, leaves extracted (mV)
     - Function, whole macro extracted (mV)
     - Function, leaves extracted (mV)
   * - tt
     - 0.041
     - 0.042
     - 0.074
     - 0.085
   * - ss_cold
     - 0.017
     - 0.018
     -
     - 0.024
   * - sf_cold
     - 0.027
     - 0.027
     -
     - 0.049
   * - ff_hot
     - 0.048
     - 0.049
     -
     - 0.193
   * - fs_hot
     - 0.058
     - 0.058
     -
     - 0.410

The settling row's limit is 1 mV at every corner and the function row's
10 mV, judged at tt alone in the macro's configuration. The wiring between
the leaves moves the settling by under 0.002 mV and the function figure at
tt by 0.011 mV. The macro's configuration
ends in SIGNOFF PASS, and its planted fault, the input stage's NDP and NDN
lines crossed at the summing stage in the netlist and the strap list alike,
passes LVS and fails function_typical with 1,650 mV.

.. figure:: img/pippin_sh.png

   The drawn macro, pippin_sh, 546.955 by 346.320 um.

11.4 Drawn buffer against the schematics
----------------------------------------

When the buffer's six leaves were first drawn, with the sampler still on its
schematic and wire loads, the figures that drawing moves were compared with
the same benches on the schematics, every block from its netlist without
wire loads (``signoff sim --schematic signoff/pippin.toml loop settle
function trim``), against the sign-off run of that design. The phase margin
is the lowest of the three input levels in the 1.8 V range and the
crossover margin the lowest of the 13 levels through the pairs' crossover.
The settling and spread are those of the specification's settling row and
the function_spread row. The margins in this table were read by the loop
bench of that time, which broke the loop with a choke and left the inverting
pair's gates off BUF, and they overstate the loaded loop of section 7.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, schematic / drawn (deg)
     - Crossover margin, schematic / drawn (deg)
     - Settling, schematic / drawn (mV)
     - Held-error spread, schematic / drawn (mV)
     - Trim step, schematic / drawn (mV)
   * - tt
     - 88.0 / 78.3
     - 77.6 / 72.4
     - 0.052 / 0.048
     - 0.13 / 0.13
     - 0.437 / 0.461
   * - ss_cold
     - 89.3 / 76.7
     - 75.2 / 63.2
     - 0.030 / 0.024
     - 0.04 / 0.05
     - 0.434 / 0.455
   * - sf_cold
     - 87.7 / 75.0
     - 79.6 / 69.9
     - 0.028 / 0.027
     - 0.09 / 0.11
     - 0.434 / 0.458
   * - ff_hot
     - 74.6 / 66.7
     - 61.9 / 58.4
     - 0.066 / 0.063
     - 0.38 / 0.41
     - 0.445 / 0.471
   * - fs_hot
     - 76.2 / 69.1
     - 63.8 / 59.8
     - 0.072 / 0.067
     - 0.53 / 0.53
     - 0.448 / 0.472

Drawing costs 7 to 13 degrees of phase margin at the ends of the range and
3 to 12 degrees through the crossover, and the lowest crossover margin is
58.4 degrees at ff_hot against the project's 55. Of the drawn blocks, the
summing stage's extraction costs the most there (Pippin-hold failure log,
section 9.8). The settling and the held-error spread move by 0.03 mV at
most, and the trim step is 5 to 6 % larger drawn. The untrimmed offset sigma
over 20 seeds is 2.28 mV on the schematics and 2.74 mV drawn. The seeds draw
different devices in the two netlists, and a 20-seed estimate of a sigma
spreads by about 16 %, so that difference says little.

12. Plots
=========

The plots below are drawn by ``make plots`` from the sign-off run that the
tables of sections 3 to 9 come from. The drawn leaves are rendered from
their built GDS, and the whole macro is shown in section 11.3.

.. figure:: img/gm_vs_cm.png

   Input-stage gm against common-mode voltage at the five corners (gm bench).

.. figure:: img/loop_gain.png

   Loop gain and phase at ff_hot, the corner with the lowest phase margin,
   at 0.15 V (loop bench).

.. figure:: img/settle_step.png

   Held output after full-scale steps at tt (settle bench).

.. figure:: img/trim_sweep.png

   Held offset against trim code at tt with nominal devices (trim bench).

.. figure:: img/model_spectrum.png

   Spectrum of the model's held samples for the 1.1 kHz sine at tt (sndr
   bench).

.. figure:: img/pippin_sampler.png

   The drawn sampler.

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

The held error against the lead is plotted in section 3, the output noise
density in section 6.3 and the held error in both ranges in section 9.4.

13. Open items
==============

Every open item is listed in signoff/pending, which CI prints on every run.
They are the following.

- The 8 % gm stretch goal is missed (8.33 % at tt, 4.37 to 8.33 % over
  the corners), because the N pair's devices, drawn as two fingers of half
  their width, lose gm to the narrow-width shift.
- The design row acquisition_margin is missed with 1.75 us at ss_cold,
  sf_cold and fs_hot against 1.5 us (section 3). The attempts are recorded
  in the Pippin-hold failure log, section 9, and the designs that met
  1.5 us at every corner left under 55 degrees of phase margin through the
  pairs' crossover. The specification's 3 us track holds with 1.25 us to
  spare.
- The rows model_table_hot and range12_model_table_hot are missed with
  1.00 and 1.21 against 1.5 (section 6.4). The model's table no longer
  follows the 0.2 mV dip of the held error at the pairs' crossover.
- The kick row missed 1 mV at the crossing ff, 1.98 V, 85 C with passives
  high, with 2.24 mV (section 10), on the drawn macro. No repair has been
  tried yet.
- The trimmed offset is missed on slow dies at 1.62 V and -20 C, with
  -2.00 mV at ss and -2.43 mV at sf for one die, against 1.5 mV
  (section 8). The trim bench's own 20 seeds hold 1.26 mV at ss_cold and
  1.38 mV at sf_cold. Three repairs failed other rows.
- The sndr bench takes 71 to 99 s a corner and the crossover_step deck 47
  to 92 s a corner in two CI runs on fresh clones, against a minute. The
  runs took 14.2 and 15.1 minutes on 8 cores against 25, and every other
  bench kept its budget in both.
- The offset yield's rows and the power-down pin of the plan are not built
  yet.
