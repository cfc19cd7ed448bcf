# Pippin-hold

Pippin-hold is a sample-and-hold hard macro for the 10-bit SAR ADC of a wearable ECG and PPG chip on SKY130. It tracks a rail-to-rail input from 0.15 V to VDD - 0.15 V at 1.62 to 1.98 V and -20 to 85 C, and hands the converter's 2 pF DAC a sample settled to 1 mV within 3 us, drawing 11.6 uA at typical, with an SNDR of at least 65 dB for a 1.1 kHz sine on its model. The RANGE pin selects a second output range for a 1.2 V converter, in which VOUT is two thirds of the held input. In the 1.8 V range the same resistor divider, with its foot joined to the buffer's output, is a 137 kOhm low-pass filter in front of the 2 pF load. The hold buffer has a constant-gm rail-to-rail input stage in which an electronic Zener between the tails of the complementary pairs holds the sum of their gate-source voltages, and so the total gm, fixed across the common-mode range. The macro is one placeable cell, pippin_sh, of 546.955 by 346.320 um (0.19 mm²), drawn in Magic with its pins on metal at the edge, and `make layout` writes its GDS and its LEF.

```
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
```

The leaves stand in the top cell pippin_sh as sketched below (546.955 by 346.320 um), joined on metal 5 straps, with every pin on metal at the edge (layout/README.md).

```
        ┌───────────────────────────────────┬──────────────┬────────────┐
  CLK ──┤  sampler        input stage       │              │            │
  VDD ──┤                                   │              │            │
  VSS ──┤                                   │   summing    │            │
  VIN ──┤                                   │    stage     │            │
        ├───────────────────────────────────┤              ├────────────┤
        │  bias mirror                      │              │ output     │
        │                                   │              │ stage      │
        ├───────────────────────────────────┤              ├────────────┤
        │              trim DAC             │              │ range      ├── RANGE
        │                                   │              │ select     ├── VOUT
        └──┬─────────────┬┬┬┬┬──────────────┴──────────────┴────────────┘
         IBIAS        TRIM4..TRIM0
```

## Results

The figures below come from `signoff run signoff/pippin.toml` on the committed netlists, with the worst corner of each row. Every transistor bench simulates the drawn macro: the sampler, input stage, bias mirror, summing stage, trim DAC, output stage and range select, each extracted from its Magic layout (capacitance only), with the levels above them from their netlists. The Source column says "drawn macro" for those runs. signoff reports these rows as met on the schematic, because each bench's clock inverter, a kit standard cell, is simulated from the kit's netlist. SNDR is judged on the real-number model, whose parameters the sndr bench takes from block simulations at the same corner. Mismatch rows use 20 fixed seeds. The datasheet, Pippin-hold sample & hold, gives the figures at every corner.

| Row | Limit | Worst | Corner | Bench | Source |
|---|---|---|---|---|---|
| gm_flatness | at most 15 % | 8.33 % | tt | gm | drawn macro |
| settling | at most 1 mV | 0.058 mV | fs_hot | settle | drawn macro |
| phase_margin | at least 55 deg | 60.7 deg | ff_hot | loop | drawn macro |
| offset_trimmed | at most 1.5 mV | 0.88 mV; missed on slow dies at 1.62 V and -20 C (pending) | tt, 20 seeds | trim | drawn macro |
| droop | at most 0.5 mV | 0.0081 mV | ff_hot | droop | drawn macro |
| supply_current | at most 20 uA | 11.61 uA | tt | current | drawn macro |
| sndr | at least 58 dB | 65.99 dB | fs_hot | sndr | model, drawn macro |
| model_match | at most 1 mV | 0.073 mV | tt | model_match | model and drawn macro |
| function_typical | at most 10 mV | 0.085 mV | tt | function | drawn macro |
| function_corners | at most 10 mV | 0.410 mV | fs_hot | function | drawn macro |
| startup | at most 10 mV | 0.313 mV | fs_hot | startup | drawn macro |
| gm_flatness_stretch | at most 8 % | 8.33 %, missed | tt | gm | drawn macro |
| supply_current_stretch | at most 12 uA | 11.61 uA | tt | current | drawn macro |
| offset_untrimmed_sigma | reported | 2.04 mV | tt, 20 seeds | trim | drawn macro |
| offset_span | reported | 0.04 to 2.96 mV | tt, 20 seeds | trim | drawn macro |

The project adds the rows below to hold hazards that the specification's rows leave open.

| Row | Limit | Worst | Corner | Bench | Source |
|---|---|---|---|---|---|
| settle_history | at most 1 mV | 0.144 mV | fs_hot | settle | drawn macro |
| crossover_settling | at most 1 mV | 0.722 mV | sf_cold | crossover_step | drawn macro |
| acquisition_time | at most 3 us | 1.75 us | ss_cold, sf_cold, fs_hot | acquisition | drawn macro |
| acquisition_margin | at most 1.5 us | 1.75 us, missed | ss_cold, sf_cold, fs_hot | acquisition | drawn macro |
| held_error_1us_rise | reported | +50.6 mV | fs_hot | acquisition | drawn macro |
| held_error_1us_fall | reported | -6.49 mV | sf_cold | acquisition | drawn macro |
| model_match_hot | at most 1 mV | 0.065 mV | fs_hot | model_match | model and drawn macro |
| model_table_hot | at least 1.5 | 1.00, missed | fs_hot | model_match | model and drawn macro |
| sndr_design | at least 64 dB | 65.99 dB | fs_hot | sndr | model, drawn macro |
| phase_margin_design | at least 60 deg | 60.7 deg | ff_hot | loop | drawn macro |
| phase_margin_crossover | at least 55 deg | 57.4 deg | fs_hot | loop | drawn macro |
| ugf_crossover | reported | 0.70 MHz | fs_hot | loop | drawn macro |
| function_spread | at most 1.76 mV | 0.111 mV | ff_hot | function | drawn macro |
| top_mirror_headroom | at least 0.05 V | 0.097 V | ff_hot | loop | drawn macro |
| cascode_headroom | at least 0.05 V | 0.137 V | ff_hot | loop | drawn macro |
| sink_headroom | at least 0.05 V | 0.063 V | sf_cold | loop | drawn macro |
| gm_flatness_mismatch | at most 15 % | 11.71 % | tt, 20 seeds | gm | drawn macro |
| trim_range | at least 6.4 mV | 7.06 mV | ss_cold | trim | drawn macro |
| trim_step | at most 0.5 mV | 0.472 mV | fs_hot | trim | drawn macro |
| trim_largest_step | at most 1.75 steps | 1.22 steps | tt, 20 seeds | trim | drawn macro |
| trim_monotonic | at least 0 steps | 0.73 steps | tt, 20 seeds | trim | drawn macro |
| bootstrap_stress | at most 1.98 V | 1.852 V | fs_hot | sampler_stress | drawn macro |
| bootstrap_stress_thick | at most 5.5 V | 3.13 V | ff_hot | sampler_stress | drawn macro |
| kick | at most 1 mV | 0.336 mV | sf_cold | kick | drawn macro |
| kick_crossover | at most 1 mV | 0.258 mV | sf_cold | kick_crossover | drawn macro |

The design rows (acquisition_margin, sndr_design, phase_margin_design, phase_margin_crossover and their 1.2 V counterparts) hold margins beyond the specification's rows. Every phase margin is read with the loop broken at the inverting pair's gates, which BUF still drives, by voltage and current injection, with HOLD floating on the sampler's capacitors. The phase margin through the crossover is the lowest of 13 input levels from 0.4 V to 0.64 V, where the electronic Zener hands the tail current from one pair to the other, and the kick_crossover row joins the DAC, precharged to the far end of the range and to mid-range, to samples at the same levels. The crossover_settling row steps the input from 0.15 V and from 0.30 V onto each of the same levels, 4 us into the hold before the track, and holds the sample within 1 mV of the same level converted without a step. The two held-error rows and the unity-gain frequency are reported and gate nothing.

The 1.2 V range (RANGE high, VOUT two thirds of the held input) has the rows below, from the same run.

| Row | Limit | Worst | Corner | Bench | Source |
|---|---|---|---|---|---|
| range12_function_typical | at most 6.7 mV | 0.147 mV | tt | range12_function | drawn macro |
| range12_function | at most 6.7 mV | 0.243 mV | fs_hot | range12_function | drawn macro |
| range12_gain | within 0.5 % | 0.032 % | fs_hot | range12_function | drawn macro |
| range12_gain_mismatch | within 0.5 % | 0.403 % | tt, 20 seeds | range12_function | drawn macro |
| range12_spread | at most 1.17 mV | 0.058 mV | ff_hot | range12_function | drawn macro |
| range12_settling | at most 0.67 mV | 0.038 mV | fs_hot | range12_settle | drawn macro |
| range12_kick | at most 0.67 mV | 0.171 mV | tt | range12_kick | drawn macro |
| range12_phase_margin | at least 55 deg | 62.8 deg | ff_hot | loop | drawn macro |
| range12_phase_margin_design | at least 60 deg | 62.8 deg | ff_hot | loop | drawn macro |
| range12_phase_margin_crossover | at least 55 deg | 56.9 deg | ss_cold | loop | drawn macro |
| range12_ugf_crossover | reported | 0.73 MHz | fs_hot | loop | drawn macro |
| range_change | at most 0.67 mV | 0.001 mV | tt | range_change | drawn macro |
| range12_supply_current | at most 20 uA | 12.71 uA | tt | range12_current | drawn macro |
| range12_supply_current_stretch | at most 14 uA | 12.71 uA | tt | range12_current | drawn macro |
| range12_sndr | at least 58 dB | 65.73 dB | fs_hot | sndr | model, drawn macro |
| range12_sndr_design | at least 64 dB | 65.73 dB | fs_hot | sndr | model, drawn macro |
| range12_model_match | at most 0.67 mV | 0.048 mV | tt | model_match | model and drawn macro |
| range12_model_match_hot | at most 0.67 mV | 0.029 mV | fs_hot | model_match | model and drawn macro |
| range12_model_table_hot | at least 1.5 | 1.21, missed | fs_hot | model_match | model and drawn macro |

The drawn macro and the sampler have configurations of their own, whose rows are given below from their own sign-off runs. signoff/pippin_sh.toml extracts the top cell pippin_sh flat from its GDS, with the wiring between the leaves, and its benches include no level of the netlist's hierarchy. signoff/pippin_sampler.toml holds the sampler alone.

| Row | Limit | Worst | Corner | Bench | Source |
|---|---|---|---|---|---|
| settling (pippin_sh) | at most 1 mV | 0.058 mV | fs_hot | macro_settle | whole macro extracted |
| function_typical (pippin_sh) | at most 10 mV | 0.074 mV | tt | macro_function | whole macro extracted |
| macro_area (pippin_sh) | at most 200,000 um² | 189,420 um² | | | layout |
| bootstrap_stress (pippin_sampler) | at most 1.98 V | 1.852 V | fs_hot | sampler_stress | sampler extracted |
| bootstrap_stress_thick (pippin_sampler) | at most 5.5 V | 3.131 V | ff_hot | sampler_stress | sampler extracted |

`signoff run signoff/pippin.toml` ends in SIGNOFF OPEN. Every locked row is met. The design row acquisition_margin fails with 1.75 us against 1.5 us at ss_cold, sf_cold and fs_hot, and model_table_hot and range12_model_table_hot with 1.00 and 1.21 against 1.5, because the model's table no longer follows the held error's dip at the pairs' crossover. Those rows stand in signoff/pending. Six planted faults are caught. In the macro's configuration buffer_inputs_swapped fails function_typical, bootstrap_bottom_to_vss (the bootstrap's bottom plate on VSS during track, in the sampler's netlist and layout alike) fails sndr with 6.8 to 9.6 dB, and range_divider_legs_swapped (VOUT and DMID exchanged at the divider units' end segments, for a gain of one third) fails range12_function_typical. In the input stage's configuration layout_pair_gate_swapped (one P-pair finger's gate on the INN track) fails LVS, and zener_diode_narrowed (the Zener's diode PMOS at a quarter of the pair's W/L) fails the gm row. In the drawn macro's configuration top_n_outputs_crossed (the input stage's NDP and NDN lines crossed at the summing stage, in the netlist and the strap list alike) fails function_typical with 1,650 mV. The drawn macro, the sampler and each leaf of the buffer have their own configuration in signoff/, in which Magic and KLayout DRC, netgen LVS, the extraction, the LEF where there is one, and the cell's own rows at five corners pass, and each ends in SIGNOFF PASS (layout/README.md). The trimmed offset is missed on slow dies at 1.62 V and -20 C: a die on ss transistors trimmed at 1.8 V and 27 C holds -2.00 mV there, and -2.43 mV on sf transistors (Pippin-hold design review, section 12, row M4). Outside CI the trim bench with its own 20 seeds on the drawn macro (`make trim-corners`) holds 1.26 mV at ss_cold, 1.38 mV at sf_cold and 0.76 mV at fs_hot, and draws no such die; three repairs failed other rows (Pippin-hold failure log, section 9.16). `make crossings` on the drawn macro held every row at the five crossing corners but the 1.8 V range's kick at ff, 1.98 V and 85 C with passives high, 2.24 mV against 1 mV. These items, the missed 8 % gm stretch goal, and the time of the sndr bench and the crossover_step deck, over a minute a corner, stand in signoff/pending with their figures.

## Use

The sign-off tool `signoff` must be on PATH, with ngspice and the sky130A PDK under PDK_ROOT. The project relies on it for every check of the circuits, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | builds the netlists and the layout, then runs the function bench at tt and prints its figures |
| `make test` | builds everything, runs the project's own tests (pytest), then `signoff run` on every configuration in signoff/ |
| `make layout` | draws every leaf in Magic into build/gds/CELL.gds, then the macro's top cell into build/gds/pippin_sh.gds and its LEF into build/lef/pippin_sh.lef |
| `make layout-png` | renders each drawn cell to doc/img/CELL.png |
| `make crossings` | runs the shortest benches at the crossings of the corner ranges (outside CI) |
| `make trim-corners` | runs the trim bench with 20 seeds at ss_cold, sf_cold and fs_hot (outside CI) |
| `make noise CORNER=tt` | prints the buffer's integrated output noise from .noise at 0.15 V, VDD/2 and the top of each range (runs/noise.toml) |
| `make offset-split` | prints the untrimmed offset sigma split between the input pairs, the sinks and the top mirror (runs/offset_split.toml) |
| `make zener-loop` | prints the phase margin of the Zener regulation loop on a broken copy of the input stage |
| `make plots` | draws the datasheet's plots in doc/img/ from the sign-off run in build/signoff/pippin (PLOT_RUN) |
| `python3 -m trim.production LOG OUTPUT` | picks the trim code from a tester's log of conversions (trim/README.md) |

`bash .ci/run` installs Icarus Verilog where the machine lacks it and the Python packages it needs (NumPy, pytest, Matplotlib), runs `make test` and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a leaf block, the levels pippin_buf and pippin_sh, and pippin_trim.spice, typed out by tools/trim_netlist.py |
| layout/ | one Magic script a leaf and one for the macro's top cell, the drawing procedures that they share, and their description |
| benches/ | ngspice testbenches |
| model/ | the real-number SystemVerilog model, its testbench, and the sndr and model_match command benches |
| sim/ | the ngspice session and the macro fixture that the command benches share |
| measure/ | figure extraction of the benches, the model's parameters, SNDR and model match, and the one table reader |
| trim/ | the production trim procedure, its tester command and its command bench |
| signoff/ | the macro's configuration, the drawn macro's configuration (pippin_sh), one configuration a drawn leaf, the copy of the locked limits, and the pending list |
| runs/ | the configurations run outside CI: the crossing corners, the offset split and the noise bench |
| tools/ | netlist, layout picture, plot and Zener loop scripts |
| tests/ | unit tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, failure log and the plots in doc/img/ |
