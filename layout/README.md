# Pippin-hold buffer layout

Every leaf of the hold buffer is drawn in Magic by one short Tcl script, layout/pippin_BLOCK.tcl, from the SKY130 device generators of the kit's Magic setup. The scripts share one file of drawing procedures, layout/pippin_draw.tcl. Each device of a schematic is drawn in a cell that holds that one device, and the block's top cell places, wires and labels the copies. A drawn block has the devices, sizes and nets of its netlist in spice/, and its estimated wire loads have been removed from that netlist. The sampler is not drawn.

![Drawn input stage](../doc/img/pippin_inp.png)

## 1. Floorplan

A block is built as rows of transistors or resistors, each row in its own guard ring. A row of P devices sits in an n-well whose ring is tied to the row's rail, and any other row sits in a substrate ring at its rail. The gate wires of a row, and the upper terminals of its resistors, run in a metal 2 channel above it. The source and drain wires, and the lower terminals of its resistors, run in a channel below it. Every channel reaches a bus of metal 3 risers on the left, one riser for each net, so no general router is needed. MIM capacitors stand in a column left of the bus, with both plates strapped to their risers in metal 4. Every row ends in dummies whose terminals all sit on the rail of their well, and LVS drops them as shorted.

Transistors are drawn with one finger per cell, and a device of the schematic can be drawn as several parallel fingers, which LVS merges back. On devices whose contacts lie closer than 1 um apart, each via landing steps 0.25 um outward from its contact, so that it clears the other contact's wire.

The kit's generator draws res_high_po only at its fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), and Magic extracts each width as its own model. The netlists therefore name the binned model (for example sky130_fd_pr__res_high_po_0p69) with its length only. The MIM generator draws at most 30 um a side, so a larger capacitor is written in its netlist as equal units of the same total area.

## 2. Rows and matching

The rows of each block are listed below from the bottom up, with their matching. D marks a dummy.

| Block | Rows | Matching |
|---|---|---|
| pippin_inp | N tail; N pair lower and upper; P pair; P tail | input pairs split into halves, P halves ABBA with the Zener PMOS halves outside them, N halves crossed over two rows; each Zener diode beside the pair device that it copies, at that device's W/L (the diode PMOS at a quarter of the P device's area) |
| pippin_bias | NMOS units; PMOS units; 14 filter MIM units in the column | four reference diodes in the middle of the NMOS row with two sinks either side; the PMOS diode in the middle of the PMOS row with the trim stack split two and two around it and the sources outside |
| pippin_sum | resistor segments; six sink rows; NMOS control; PMOS control; top mirror; the 0.1 pF MIM on Y in the column | every resistor drawn as two equal res_high_po_1p41 segments, XRN1 and XRN2 side by side ABBA in the middle with the bias chains symmetric around them; the 16 sink units crossed over six rows of three, point-symmetric about the array's middle, so both sinks share one centroid; the top mirror as two W 8.5 L 8.5 fingers a device, ABBA; cascodes and class-AB devices in pairs |
| pippin_trim | five array rows of 13; steering pairs; N inverters; P inverters | 32 reference diodes and 31 bit units in an array whose slots are taken in pairs mirrored through the centre, bit 4 nearest, then bits 3, 2 and 1, then the reference; bit 0 in the centre slot; the two corner slots left over hold dummies |
| pippin_out | output NMOS; zero resistors; output PMOS; two Miller MIMs in the column | D, XRCP, XRCN, D side by side; the two Miller capacitors stacked alike |
| pippin_range | divider units; NMOS switch, gate and inverter; PMOS gate and inverter | D, XRD1, XRD2, XRD3, D side by side |

The summing stage's sinks are crossed over six rows rather than interleaved in one. In one row of 16 units and the bias diode the row ran to 412 um, and the block's outline to 171,000 um². The crossed rows keep a common centroid for both sinks at a third of that area.

The trim DAC's reference is 32 diodes rather than 34. The units sit at the folding nodes' 0.29 V, below the diodes' gate voltage, and lost up to 2 % of their current to output conductance, which left the step under the 1.84 nA that the trim range needs (Pippin-hold failure log, section 8.3).

## 3. Ports

The ports are labelled as Magic ports on their metal 3 risers in the top cell, in the order of the subcircuit line. Every inner net carries a plain label on its riser, so it keeps its name in the extracted netlist, and benches can probe it (for example v(xsum.sn1)). Devices are renumbered by the extraction, so no bench probes a device inside a drawn block. Where a bench needs a device's saturation voltage, it places a replica of that device in the bench, with its terminals set to the voltages that the operating point gives the drawn device.

## 4. Build and checks

The commands below build and check the blocks. The GDS and every extraction stay under build/ and are never committed.

| Command | What it does |
|---|---|
| `make layout` | runs each block's script in Magic and writes build/gds/BLOCK.gds (also part of `make build`) |
| `make layout-png` | renders each GDS to doc/img/BLOCK.png with tools/layout_png.py |
| `signoff extract signoff/BLOCK.toml BLOCK` | LVS match and the extracted netlist, in seconds |
| `signoff run signoff/BLOCK.toml` | DRC, LVS, extraction and the block's own rows at five corners |

Each block has a configuration of kind analog, with its own corners (tt, ss_cold, ff_hot, sf_cold and fs_hot) and its own rows on a bench that holds that block alone, fed by bench sources. The range select has three rows and every other block one. DRC runs Magic's full rules and the kit's KLayout deck. LVS compares sizes within 1 % after merging parallel fingers and series resistors and dropping the shorted dummies. Extraction is capacitance only. The input stage's configuration also carries two planted faults. tests/faults/layout_pair_gate_swapped.patch moves the gate of one XMP1 finger to the INN track, and LVS must fail on it. tests/faults/zener_diode_narrowed.patch draws the Zener's diode PMOS at a quarter of the pair's W/L in both the netlist and the layout, and the gm row must fail on it (22 to 34 % over the corners in the sign-off run).

| Block | Configuration | Block row | Limit | Bench |
|---|---|---|---|---|
| pippin_inp | signoff/pippin_inp.toml | gm deviation from its mean, 0.15 V to VDD-0.15 V (with the drawn bias mirror) | at most 15 % | benches/gm.sp |
| pippin_bias | signoff/pippin_bias.toml | largest line current deviation from its design ratio, lines at their clients' voltages | at most 5 % | benches/bias_lines.sp |
| pippin_sum | signoff/pippin_sum.toml | smaller sink drain-source voltage above saturation at the two folding nodes | at least 0.05 V | benches/sum_headroom.sp |
| pippin_trim | signoff/pippin_trim.toml | mean DAC step, codes 0 to 31, from a 62.5 nA line | 1.837 to 2.225 nA | benches/trim_step.sp |
| pippin_out | signoff/pippin_out.toml | quiescent current, gates from the class-AB translinear loop, VOUT at VDD/2 | 1.6 to 6.4 uA | benches/out_quiescent.sp |
| pippin_range | signoff/pippin_range.toml | divider gain against 2/3, from the ends of the input range | within 0.1 % | benches/range_ratio.sp |
| | | BUF less VOUT at DC in the 1.8 V range, ff_hot and fs_hot | at most 0.1 mV | benches/range_ratio.sp |
| | | filter resistance from BUF to VOUT in the 1.8 V range, tt | 133 to 160 kOhm | benches/range_ratio.sp |

## 5. Results

The figures below come from `signoff run` on each block's configuration, on the extracted layout. Every configuration ends in SIGNOFF PASS. The area is the bounding box of the top cell.

| Block | Area (um²) | Wiring capacitance (fF) | Block row, worst | Corner |
|---|---|---|---|---|
| pippin_inp | 14,025 | 926 | 8.56 % | ff_hot |
| pippin_bias | 87,521 | 1,228 | 4.14 % | fs_hot |
| pippin_sum | 59,403 | 1,395 | 0.078 V | sf_cold |
| pippin_trim | 19,962 | 743 | 1.912 nA | ss_cold |
| pippin_out | 16,788 | 205 | 2.58 uA | sf_cold |
| pippin_range | 9,587 | 173 | gain 0.032 %, leakage 2.8e-5 mV, filter 134.2 kOhm | fs_hot, ff_hot, tt |
| buffer and bias, sum of the blocks | 207,286 | | | |

The bias mirror's area is mostly its column of 14 filter MIM units (about 336 um tall beside rows 220 um wide), and the summing stage's about a third its riser bus of 53 nets. The input stage's gm in its own configuration is simulated with the drawn bias mirror. The datasheet, Pippin-hold sample & hold, section 11, gives the same figures with each row's limit.
