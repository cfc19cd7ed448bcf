# Pippin-hold

Pippin-hold is a sample-and-hold hard macro for the 10-bit SAR ADC of a wearable ECG and PPG chip on SKY130. It tracks a rail-to-rail input from 0.15 V to VDD - 0.15 V at 1.62 to 1.98 V and -20 to 85 C, and hands the converter's 2 pF DAC a sample settled to 1 mV within 3 us, drawing 11.8 uA at typical, with an SNDR of at least 59 dB for a 1.1 kHz sine on its model. The RANGE pin selects a second output range for a 1.2 V converter, in which VOUT is two thirds of the held input. The hold buffer has a constant-gm rail-to-rail input stage in which an electronic Zener between the tails of the complementary pairs holds the sum of their gate-source voltages, and so the total gm, fixed across the common-mode range.

```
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
```

## Results

The figures below come from `signoff run signoff/pippin.toml` on the committed netlists, with the worst corner of each row. Every transistor bench simulates the input stage extracted from its Magic layout (capacitance only) and every other block from its schematic. SNDR is judged on the real-number model, whose parameters the sndr bench takes from block simulations at the same corner. Mismatch rows use 20 fixed seeds. The full datasheet is doc/datasheet.rst.

| Row | Limit | Worst | Corner | Bench | Source |
|---|---|---|---|---|---|
| gm_flatness | at most 15 % | 9.20 % | ss_cold | gm | extracted stage |
| settling | at most 1 mV | 0.118 mV | sf_cold | settle | extracted stage |
| phase_margin | at least 55 deg | 62.7 deg | fs_hot | loop | extracted stage |
| offset_trimmed | at most 1.5 mV | 0.78 mV | tt, 20 seeds | trim | extracted stage |
| droop | at most 0.5 mV | 0.050 mV | ff_hot | droop | extracted stage |
| supply_current | at most 20 uA | 11.77 uA | tt | current | extracted stage |
| sndr | at least 58 dB | 59.28 dB | ff_hot | sndr | model |
| model_match | at most 1 mV | 0.159 mV | tt | model_match | model and extracted stage |
| function_typical | at most 10 mV | 0.47 mV | tt | function | extracted stage |
| function_corners | at most 10 mV | 1.55 mV | fs_hot | function | extracted stage |
| startup | at most 10 mV | 0.66 mV | fs_hot | startup | extracted stage |
| gm_flatness_stretch | at most 8 % | 9.20 %, missed | ss_cold | gm | extracted stage |
| supply_current_stretch | at most 12 uA | 11.77 uA | tt | current | extracted stage |
| offset_untrimmed_sigma | reported | 1.49 mV | tt, 20 seeds | trim | extracted stage |
| offset_span | reported | 0.11 to 4.24 mV | tt, 20 seeds | trim | extracted stage |

The project adds the rows below to hold hazards that the specification's rows leave open.

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| settle_history | at most 1 mV | 0.235 mV | ss_cold | settle |
| acquisition_time | at most 3 us | 2.50 us | fs_hot | acquisition |
| model_match_hot | at most 1 mV | 0.176 mV | fs_hot | model_match |
| model_table_hot | at least 1.5 | 1.35, missed | fs_hot | model_match |
| function_spread | at most 1.76 mV | 0.99 mV | fs_hot | function |
| top_mirror_headroom | at least 0.05 V | 0.095 V | ff_hot | loop |
| cascode_headroom | at least 0.05 V | 0.138 V | ff_hot | loop |
| sink_headroom | at least 0.05 V | 0.063 V | sf_cold | loop |
| gm_flatness_mismatch | at most 15 % | 12.60 % | tt, 20 seeds | gm |
| trim_range | at least 6.4 mV | 6.99 mV | tt | trim |
| trim_step | at most 0.5 mV | 0.456 mV | ff_hot | trim |
| trim_largest_step | at most 1.75 steps | 1.26 steps | tt, 20 seeds | trim |
| trim_monotonic | at least 0 steps | 0.78 steps | tt, 20 seeds | trim |
| bootstrap_stress | at most 1.98 V | 1.865 V | ff_hot | sampler_stress |
| bootstrap_stress_thick | at most 5.5 V | 3.63 V | ff_hot | sampler_stress |
| kick | at most 1 mV | 0.125 mV | ff_hot | kick |

The 1.2 V range (RANGE high, VOUT two thirds of the held input) has the rows below, from the same run.

| Row | Limit | Worst | Corner | Bench | Source |
|---|---|---|---|---|---|
| range12_function_typical | at most 6.7 mV | 0.29 mV | tt | range12_function | extracted stage |
| range12_function | at most 6.7 mV | 0.69 mV | fs_hot | range12_function | extracted stage |
| range12_gain | within 0.5 % | 0.065 % | fs_hot | range12_function | extracted stage |
| range12_spread | at most 1.17 mV | 0.23 mV | ff_hot | range12_function | extracted stage |
| range12_settling | at most 0.67 mV | 0.086 mV | ss_cold | range12_settle | extracted stage |
| range12_kick | at most 0.67 mV | 0.276 mV | tt | range12_kick | extracted stage |
| range12_phase_margin | at least 55 deg | 69.6 deg | ff_hot | loop | extracted stage |
| range_change | at most 0.67 mV | 0.005 mV | tt | range_change | extracted stage |
| range12_supply_current | at most 20 uA | 12.89 uA | tt | range12_current | extracted stage |
| range12_supply_current_stretch | at most 14 uA | 12.89 uA | tt | range12_current | extracted stage |
| range12_sndr | at least 58 dB | 65.08 dB | fs_hot | sndr | model |
| range12_model_match | at most 0.67 mV | 0.096 mV | tt | model_match | model and extracted stage |
| range12_model_match_hot | at most 0.67 mV | 0.138 mV | fs_hot | model_match | model and extracted stage |
| range12_model_table_hot | at least 1.5 | 1.06, missed | fs_hot | model_match | model and extracted stage |

`signoff run signoff/pippin.toml` ends in SIGNOFF OPEN: every locked row is met, and only the two model table rows fail, which stand in signoff/pending. Three planted circuit faults are caught: buffer_inputs_swapped by function_typical, bootstrap_bottom_to_vss (the bootstrap's bottom plate on VSS during track) by sndr, and range_divider_legs_swapped (the divider's legs swapped for a gain of one third) by range12_function_typical. The drawn input stage has its own configuration, signoff/pippin_inp.toml, in which Magic and KLayout DRC, netgen LVS and the extraction pass, and the extracted stage's gm deviation is at most 9.20 % (ss_cold). That configuration ends in SIGNOFF OPEN, because its row is simulated with the bias mirror from its schematic, and the bias mirror is not drawn. The trimmed offset at sf_cold and fs_hot, run with 20 seeds outside CI by `make trim-corners`, is at most 1.31 mV (sf_cold) and 0.63 mV (fs_hot). Every open item is listed with its figure in signoff/pending.

## Use

The sign-off tool `signoff` must be on PATH, with ngspice and the sky130A PDK under PDK_ROOT. The project relies on it for every check of the circuits, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | builds the netlists and the layout, then runs the function bench at tt and prints its figures |
| `make test` | builds everything, runs the project's own tests (pytest), then `signoff run` on every configuration in signoff/ |
| `make layout` | draws the input stage in Magic into build/gds/pippin_inp.gds |
| `make layout-png` | renders the drawn input stage to doc/img/pippin_inp.png |
| `make crossings` | runs the shortest benches at the crossings of the corner ranges (outside CI) |
| `make trim-corners` | runs the trim bench with 20 seeds at sf_cold and fs_hot (outside CI) |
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
| layout/ | the Magic script that draws the input stage, and its description |
| benches/ | ngspice testbenches |
| model/ | the real-number SystemVerilog model, its testbench, and the sndr and model_match command benches |
| sim/ | the ngspice session and the macro fixture that the command benches share |
| measure/ | figure extraction of the benches, the model's parameters, SNDR and model match, and the one table reader |
| trim/ | the production trim procedure, its tester command and its command bench |
| signoff/ | the macro's configuration, the drawn input stage's configuration, the copy of the locked limits, and the pending list |
| runs/ | the configurations run outside CI: the crossing corners, the offset split and the noise bench |
| tools/ | netlist, layout picture, plot and Zener loop scripts |
| tests/ | unit tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, failure log and the plots in doc/img/ |
