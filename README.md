# Pippin-hold

Pippin-hold is a sample-and-hold hard macro for the 10-bit SAR ADC of a wearable ECG and PPG chip on SKY130. It tracks a rail-to-rail input from 0.15 V to VDD - 0.15 V at 1.62 to 1.98 V and -20 to 85 C, and hands the converter's 2 pF DAC a sample settled to 1 mV within 3 us, drawing about 12 uA. The hold buffer has a constant-gm rail-to-rail input stage in which an electronic Zener between the tails of the complementary pairs holds the sum of their gate-source voltages, and so the total gm, fixed across the common-mode range.

```
 CLK ──► clock buffer ──► bootstrap ──┐ gate
 VIN ──────────────────────────► [nfet_01v8] ──┬── HOLD ──► IN+ ─┐
                                             C_hold             │  input stage      summing stage     class-AB out
                                             (MIM)              ├► N pair ─┐    ┌► folded cascode ► push-pull ──┬──► VOUT
                                               │                │  Zener  ─┼────┤  class-AB control  + Miller   │    (2 pF)
                                              VSS      ┌ IN− ───┘  P pair ─┘    └► trim DAC                      │
                                                       └─────────────────────────────────────────────────────────┘
 IBIAS (1 uA) ──► bias mirror ──► tails, cascodes, class-AB bias, trim unit current
 TRIM[4:0] ──► trim DAC steering
```

## Results

The figures below come from one `signoff run signoff/pippin.toml` on the schematic netlists (no block is drawn yet), with the worst corner of each row. Mismatch rows use 20 fixed seeds at tt. The full datasheet is doc/datasheet.rst.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| gm_flatness | at most 15 % | 7.85 % | tt | schematic, gm bench |
| settling | at most 1 mV | 0.004 mV | fs_hot | schematic, settle bench |
| settle_history (project row) | at most 1 mV | 0.18 mV | sf_cold | schematic, settle bench |
| phase_margin | at least 55 deg | 57.2 deg | sf_cold | schematic, loop bench |
| offset_trimmed | at most 1.5 mV | 0.68 mV | tt, 20 seeds | schematic, trim bench |
| droop | at most 0.5 mV | 0.0025 mV | ff_hot | schematic, droop bench |
| supply_current | at most 20 uA | 12.25 uA | tt | schematic, current bench |
| function_typical | at most 10 mV | 0.46 mV | tt | schematic, function bench |
| function_corners | at most 10 mV | 2.93 mV | fs_hot | schematic, function bench |
| startup | at most 10 mV | 0.40 mV | ff_hot | schematic, startup bench |
| bootstrap_stress (project row) | at most 1.98 V | 1.86 V | ff_hot | schematic, sampler_stress bench |
| bootstrap_stress_thick (project row) | at most 5.5 V | 3.63 V | ff_hot | schematic, sampler_stress bench |
| sndr | at least 58 dB | not measured | | model not built |
| model_match | at most 1 mV | not measured | | model and layout not built |
| gm_flatness_stretch | at most 8 % | 7.85 % | tt | schematic, met |
| supply_current_stretch | at most 12 uA | 12.25 uA | tt | schematic, missed |
| offset_untrimmed_sigma | reported | 2.13 mV | tt, 20 seeds | schematic, trim bench |
| offset_span | reported | 0.30 to 3.09 mV | tt, 20 seeds | schematic, trim bench |

The specification asks for settling, phase margin and model match with the extracted input stage. The input stage is not drawn yet, so these rows are judged on the schematic, and the layout stands in signoff/pending with every other part not yet built.

## Use

The sign-off tool `signoff` must be on PATH, with ngspice and the sky130A PDK under PDK_ROOT. The project relies on it for every check of the circuits, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs the function bench at tt and prints its figures |
| `make test` | builds the generated netlist, runs the project's own tests (pytest), then `signoff run` on every configuration in signoff/ |

`bash .ci/run` installs the Python packages it needs, runs `make test` and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a leaf block, the levels pippin_buf and pippin_sh, and pippin_trim.spice, typed out by tools/trim_netlist.py |
| benches/ | ngspice testbenches |
| measure/ | figure extraction of the gm, loop and held-sample benches |
| trim/ | the production trim procedure and its command bench |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
| tests/ | unit tests, their inputs in tests/cases/ and the planted fault in tests/faults/ |
| doc/ | datasheet, design review and failure log |
