# Pippin-hold offset trim

## 1. Procedure

The buffer's offset is trimmed once in production, at VDD 1.8 V and 27 C with VIN at 0.9 V. The trim DAC steers five binary-weighted currents to one side of the summing stage or the other, so code n gives a correction of (2n - 31) half steps. No code gives zero correction, and codes 15 and 16 give minus and plus half a step. Which direction of code corrects which sign of offset is a property of the circuit, and the procedure takes it from the measurements.

The tester applies each of the 32 codes in turn on TRIM4..TRIM0 (offset binary, TRIM4 the most significant bit), runs a number of conversions at each code and measures the held offset of each. A conversion is one track of 3 us followed by a hold. Its held offset is VOUT 3 us after the falling CLK edge minus VIN. The offsets of each code are averaged, and the code whose mean offset is smallest in magnitude is programmed into the fuses or registers. A tie goes to the lower code.

The clock is the one used in operation (100 kHz, CLK high for 3 us). It must run for at least one period at each code before that code's conversions are taken.

## 2. Production command

The tester runs the procedure on its own log of conversions.

    python3 -m trim.production LOG OUTPUT [--count N]

It averages the first N conversions at each code (16 by default), picks the code through `trim.pick_code` and writes the result to OUTPUT. The result is also printed on standard output. A code with fewer than N conversions fails the run, and conversions beyond N are not used.

### 2.1 Log

The log is a comma-separated file with the header line `code,offset_mv,range` and one line a conversion below it. The code is a whole number from 0 to 31, the held offset is in mV, and the range is the full scale of the converter that RANGE selected for the conversion, 1.8 (RANGE low) or 1.2 (RANGE high). Codes may appear in any order, and the conversions of one code are taken in the order of the file. Blank lines and spaces around a field are ignored. An example is given below.

    code,offset_mv,range
    0,-8.310,1.8
    0,-9.310,1.8
    1,-7.890,1.8

The trim is taken in the 1.8 V range, so every line must read 1.8. In the 1.2 V range VOUT is two thirds of the held input, every code reads about 300 mV low at 0.9 V, and the smallest offset would fall on an end code. The code chosen in the 1.8 V range serves both ranges.

### 2.2 Result

OUTPUT holds one `name = value` line for each figure below, in this order, with the figures in mV and in mean steps printed to six decimals.

| Name | Unit | Description |
|---|---|---|
| code | | code to program |
| trimmed_mv | mV | mean held offset at the chosen code, signed |
| step_mv | mV | mean step over the sweep, signed |
| untrimmed_mv | mV | mean of codes 15 and 16, signed |
| largest_step | | largest step, in mean steps |
| smallest_step | | smallest step, in mean steps |
| conversions | | conversions averaged at each code |

The result is written to a temporary file in the folder of OUTPUT and renamed into place, so OUTPUT is never left half written.

### 2.3 Errors

The command exits with status 1 and one line on standard error, and writes nothing, in each of the cases below.

| Case | Example |
|---|---|
| missing, unreadable or empty log | |
| header other than `code,offset_mv,range` | `offset_mv,code,range`, `code,offset_mv` |
| header without a conversion | |
| line with other than three fields | `12,0.31,0.29,1.8`, `12,0.31` |
| field that is not a number | `12,0.3l,1.8`, `12,0.31,` |
| offset that is not finite | `12,nan,1.8`, `12,inf,1.8` |
| code outside 0 to 31 or not whole | `32`, `-1`, `3.5` |
| range other than 1.8 or 1.2 | `12,0.31,1.5` |
| every conversion in the 1.2 V range | |
| conversions in both ranges | |
| code with no conversion, or with fewer than N | |
| count below 1 | `--count 0` |
| held offset that does not move with the code | |
| OUTPUT in a folder that does not exist, or not writable | |

A command line that cannot be parsed exits with status 2 and a usage message.

A failed run leaves an existing OUTPUT exactly as it was, which can be the result of an earlier part. The tester must therefore act on the exit status and never on the presence of OUTPUT.

## 3. Procedure functions

The procedure is `trim.pick_code(conversions, count)`. Its inputs and results are listed below.

| Name | Direction | Unit | Description |
|---|---|---|---|
| conversions | in | mV | held offsets of each code 0 to 31, one a conversion, in the order taken |
| count | in | | conversions averaged at each code, 16 on the tester and 1 in simulation |
| code | out | | code to program |
| offsets_mv | out | mV | mean held offset at each code |
| trimmed_mv | out | mV | mean held offset at the chosen code |
| untrimmed_mv | out | mV | mean of codes 15 and 16, signed |
| step_mv | out | mV | mean step over the sweep, signed (positive when a higher code raises VOUT) |
| dnl_step | out | | largest deviation of one step from the mean step, in mean steps |
| largest_step | out | | largest step, in mean steps |
| smallest_step | out | | smallest step, in mean steps, at or below zero when the sweep is not monotonic |
| range_mv | out | mV | 15.5 times the magnitude of step_mv, the reach of the correction either side |

The held offset of one conversion comes from `trim.held_offset_mv(vout, vin)` for sampled values, or from `trim.waveform_offset_mv(time, clk, vout, vin)` for a recorded waveform, which uses the first falling CLK edge in the record and the middle of the clock swing as threshold. Every function raises an error on missing, short, garbled or non-finite input, and the procedure raises one when a code is missing, has fewer than count conversions, or when the offset does not move with the code.

Waveform records and the tester log are read by `measure.table`, the reader that the other benches use. `read_table` reads ngspice wrdata files and `read_csv` reads comma-separated logs, and both apply the same checks to every file: a missing or empty file, too few rows, a row of another length than the header, a field that is not a number and a value that is not finite are errors. Column names match the header in any case.

## 4. Limits

The trim is designed to meet the values below. The step and range hold with nominal devices at every corner, with the sweep at 1.8 V and 27 C. The step figures hold for every one of 20 mismatch samples at tt, and the held offset for every sample as well.

| Quantity | Min | Max | Unit |
|---|---|---|---|
| Trim step, nominal devices | | 0.5 | mV |
| Trim range, 15.5 steps, nominal devices | 6.4 | | mV |
| Largest step of the sweep | | 1.75 | mean steps |
| Smallest step of the sweep (monotonic) | 0 | | mean steps |
| Held offset at 0.9 V after trim, 1.62 to 1.98 V, -20 to 85 C | | 1.5 | mV |

In the sign-off run on the drawn macro (`signoff run signoff/pippin.toml`) the range with nominal devices is 7.06 to 7.31 mV over the corners. Three sigma of the untrimmed offset, 6.1 mV (a sigma of 2.04 mV at tt over 20 seeds), lies inside it by 0.95 mV at ss_cold, and the row offset_untrimmed_3sigma, at most 6.0 mV, is not built yet. With mismatch a seed's range at tt is 6.42 to 7.81 mV. Each unit is one nfet_01v8 of W 2 um and L 8 um, mirrored from 32 copies of the same device fed by a quarter of a bias unit, so the unit is a fixed fraction of the input tail current and the step follows the Zener-held gm across process. The held offset after trim is missed on slow dies at 1.62 V and -20 C: the step falls at cold while the top mirror's share of the offset does not, and that share grows near the P pair's edge (Pippin-hold datasheet, section 8).

## 5. Simulation bench

The sign-off command bench `python3 -m trim.bench` runs the procedure on the transistor netlist, once for each corner and mismatch sample, in one ngspice session. It sweeps the 32 codes at 0.9 V, 1.8 V and 27 C with one conversion a code, picks the code, and then holds the offset with that code at each combination of 1.62 V and 1.98 V with -20 C and 85 C, and at VIN 0.15 V and VDD - 0.15 V at 1.8 V and 27 C. These conditions are fixed, and the corner sets only the process and the mismatch sample. A second, short session gives the P pair's share of the input-stage gm. Each conversion is preceded by one full clock period from the operating point, because the first hold after the operating point differs from the settled one by about 3 mV.

The bench prints the figures below.

| Figure | Unit | Description |
|---|---|---|
| offset_trimmed_mv | mV | largest magnitude of the held offset over the four supply and temperature checks |
| offset_untrimmed_mv | mV | mean of codes 15 and 16 at 1.8 V and 27 C, signed |
| offset_span_mv | mV | largest minus smallest held offset at VIN 0.15 V, 0.9 V and VDD - 0.15 V |
| trim_code | | chosen code |
| trim_step_mv | mV | magnitude of the mean step |
| trim_dnl_step | | largest step deviation, in mean steps |
| p_share_low_supply | | gmP / (gmP + gmN) of pippin_inp at Vcm 0.9 V, 1.62 V and -20 C |
| trim_range_mv | mV | 15.5 times the magnitude of the mean step |
| trim_max_step | | largest step of the sweep, in mean steps |
| trim_min_step | | smallest step of the sweep, in mean steps (negative when the sweep is not monotonic) |

The unit current is not printed here, because the drawn trim DAC is extracted with its devices renumbered. The trim DAC's own configuration, signoff/pippin_trim.toml, prints its step at every corner.

The configuration must list every leaf of the macro in the bench's cell key, because only those reach the bench's netlist. The levels pippin_buf and pippin_sh are read from spice/. The deck's fixture (supplies, clock, source resistor and load) is shared with the model benches. The bench runs ngspice with reltol 1e-4, because the default of 1e-3 moves the held value by about 0.5 mV. The transient's largest step is 50 ns, which halves the run time against the 10 ns that ngspice takes from the print step and moves a held value by at most 14 uV. With the extracted input stage a sample takes about 50 s on an idle core at tt.
