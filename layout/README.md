# Pippin-hold layout

Pippin-hold is drawn in Magic as seven leaves and one top cell, pippin_sh, each by one short Tcl script, layout/CELL.tcl, from the SKY130 device generators of the kit's Magic setup. The scripts share one file of drawing procedures, layout/pippin_draw.tcl. Each device of a schematic is drawn in a cell that holds that one device, and a leaf's cell places, wires and labels the copies. A drawn leaf has the devices, sizes and nets of its netlist in spice/, and no netlist carries estimated wire loads. The top cell places the leaves and joins them on straps that its script lists net by net. Magic writes the macro's GDS and its LEF, build/lef/pippin_sh.lef.

![Drawn macro](../doc/img/pippin_sh.png)

## 1. Leaves

A leaf is built as rows of transistors or resistors, each row in its own guard ring. A row of P devices sits in an n-well whose ring is tied to the row's rail, and any other row sits in a substrate ring at its rail. The gate wires of a row, and the upper terminals of its resistors, run in a metal 2 channel above it. The source and drain wires, and the lower terminals of its resistors, run in a channel below it. Every channel reaches a bus of metal 3 risers on the left, one riser for each net, so no general router is needed. MIM capacitors stand either in a column left of the bus, strapped to their risers in metal 4, or in a grid above the rows, whose plates drop in metal 4 to a metal 2 channel below each grid row. Every row ends in dummies whose terminals all sit on the rail of their well, and LVS drops them as shorted.

Transistors are drawn with one finger per cell, and a device of the schematic can be drawn as several parallel fingers, which LVS merges back. On devices whose contacts lie closer than 1 um apart, each via landing steps 0.25 um outward from its contact, so that it clears the other contact's wire.

The kit's generator draws res_high_po only at its fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), and Magic extracts each width as its own model. The netlists therefore name the binned model (for example sky130_fd_pr__res_high_po_0p69) with its length only. A long resistor is written in its netlist as equal series segments with their middle nets, and the segments stand side by side in one row, so that the row is short and the resistor folds in the channels. Each segment adds its two heads to the total. The MIM generator draws at most 30 um a side, so a larger capacitor is written in its netlist as equal units of the same total area.

The sampler's sixteen g5v0d10v5 devices stand in three thick-oxide rows, each in a medium-voltage guard ring and well, over which Magic grows the thick-oxide marker when it writes the GDS. The switch and MIN, the two 1.8 V devices, stand in a row of their own below them, wholly outside the marker. The four hold plates stand in a 2 by 2 square left of the bus, with their top plates (HOLD) joined in metal 4 inside the square and their bottom plates in metal 3 on VSS. HOLD never runs in the bus. It leaves the square once, on one metal 4 strap that crosses the bus at right angles, lands on the switch's drain and ends on a short metal 3 riser at the right edge. GATE and CHARGE are charged from the 10 um bootstrap capacitor each track phase, so their devices stand nearest the bus and their risers next to the rows.

## 2. Rows and matching

The rows of each leaf are listed below from the bottom up, with their matching. D marks a dummy.

| Leaf | Rows | Matching |
|---|---|---|
| pippin_sampler | switch and MIN; thick N devices; plate P devices (well on TOP); thick P devices (well on VDD); the 2 by 2 hold square; bootstrap, anchor and delay MIMs in the column | the four hold plates alike in the square, HOLD on the top plates |
| pippin_inp | N tail; N pair lower and upper; P pair; P tail | input pairs split into halves, P halves ABBA with the Zener PMOS halves outside them, N halves crossed over two rows; each Zener diode beside the pair device that it copies, at that device's W/L (the diode PMOS at a quarter of the P device's area) |
| pippin_bias | NMOS units; PMOS units; 14 filter MIM units in a grid of two rows of seven | four reference diodes in the middle of the NMOS row with two sinks either side; the PMOS diode in the middle of the PMOS row with the trim stack split two and two around it and the sources outside; each filter's units together in the grid (AB_P, AB_N and CAS_N each two by two, INP_N and INP_P in the last column) |
| pippin_sum | resistor segments; six sink rows; NMOS control; PMOS control; top mirror; the 0.1 pF MIM on Y in the column | every resistor drawn as two equal res_high_po_1p41 segments, XRN1 and XRN2 side by side ABBA in the middle with the bias chains symmetric around them; the 16 sink units crossed over six rows of three, point-symmetric about the array's middle, so both sinks share one centroid; the top mirror as two W 8.5 L 8.5 fingers a device, ABBA; cascodes and class-AB devices in pairs, with a dummy in the PMOS control row where the left branch has no PMOS |
| pippin_trim | five array rows of 13; steering pairs; N inverters; P inverters | 32 reference diodes and 31 bit units in an array whose slots are taken in pairs mirrored through the centre, bit 4 nearest, then bits 3, 2 and 1, then the reference; bit 0 in the centre slot; the two corner slots left over hold dummies |
| pippin_out | output NMOS; zero resistors; output PMOS; two Miller MIMs in the column | each zero resistor six segments of L 40.8, the two resistors ABBA three times between dummies; the two Miller capacitors stacked alike |
| pippin_range | divider segments; NMOS switch, gate and inverter; PMOS gate and inverter | each divider unit eight segments of L 53, the three units interleaved ABCCBA four times between dummies, so all three share the row's centroid |

The summing stage's sinks are crossed over six rows rather than interleaved in one. In one row of 16 units and the bias diode the row ran to 412 um, and the leaf's outline to 171,000 um². The crossed rows keep a common centroid for both sinks at a third of that area.

The trim DAC's reference is 32 diodes rather than 34. The units sit at the folding nodes' 0.29 V, below the diodes' gate voltage, and lost up to 2 % of their current to output conductance, which left the step under the 1.84 nA that the trim range needs (Pippin-hold failure log, section 8.3). The trim DAC's supply risers stand between its outputs (TRA, TRB) and the trim pins' risers, which the top cell carries on to the macro's bottom edge.

The segments' heads raise the folded resistors' totals. From an operating point of the schematics at tt, a divider unit is 203.9 kOhm folded against 200.2 kOhm in one piece.

## 3. Ports

A leaf's ports are labelled as Magic ports on their metal 3 risers, in the order of the subcircuit line, with the label at the riser's top. The sampler's VIN and HOLD risers are one track long, and their labels sit on that track. Every inner net carries a plain label on its riser, so it keeps its name in the extracted netlist, and benches can probe it (for example v(xsum.sn1), or v(xdut.gate) in the sampler's stress bench). Devices are renumbered by the extraction, so no bench probes a device inside a drawn leaf. Where a bench needs a device's saturation voltage, it places a replica of that device in the bench, with its terminals set to the voltages that the operating point gives the drawn device.

## 4. Top cell

### 4.1 Floorplan

The top cell reads the leaves' GDS and takes every position from their bounding boxes and port labels, so a leaf that grows moves the others. Its floorplan is a tree of rows and columns. The summing stage, the tallest leaf, stands full height in the middle. Left of it the sampler and the input stage sit side by side over the bias mirror, which sits over the trim DAC, so that HOLD is short and the trim DAC and the bias mirror's IBIAS riser reach the bottom edge. Right of it the output stage sits over the range select. The outline is 546.955 by 346.320 um (189,420 um²).

The leaves' places are listed below in the top cell's coordinates (um), from the Magic log of `make layout`.

| Instance | Leaf | Bounding box (x0, y0, x1, y1) |
|---|---|---|
| XSAMP | pippin_sampler | 14.0, 242.895, 113.64, 341.295 |
| XINP | pippin_inp | 117.64, 242.895, 283.425, 327.495 |
| XBIAS | pippin_bias | 14.0, 135.46, 248.215, 230.895 |
| XTRIM | pippin_trim | 116.31, 4.0, 283.425, 123.46 |
| XSUM | pippin_sum | 287.425, 4.0, 462.6, 343.12 |
| XOUT | pippin_out | 466.6, 117.38, 528.375, 216.21 |
| XRANGE | pippin_range | 466.6, 4.0, 542.955, 113.38 |

### 4.2 Straps

Every net between leaves is one strap of one or two metal 5 segments, 1.6 um wide, on a track that the script's list gives it. A port's riser is extended along its own x in metal 3 to the track and reaches metal 5 through a via 3 and via 4 stack. Within a leaf's bus a riser's x belongs to its net alone, and metal 5 is free over every leaf, so no strap can touch another net. The script checks each shape that it draws against the leaves' metal 3 and 4 and against the other nets' shapes, and stops with "the floorplan does not fit its straps" on a clash. The straps are listed below.

| Net | Track y (um) | Ports joined |
|---|---|---|
| HOLD | 268.195 | XSAMP.HOLD, XINP.INP (21 um long) |
| BUF | 277.45, 96.725 | XINP.INN and XOUT.VOUT, then XOUT.VOUT and XRANGE.BUF |
| PDP | 290.25, 80.115 | XINP.PDP and XSUM.PDP, then XSUM.PDP and XTRIM.TRA |
| PDN | 287.05, 76.915 | XINP.PDN and XSUM.PDN, then XSUM.PDN and XTRIM.TRB |
| NDN | 283.85 | XINP.NDN, XSUM.NDN |
| NDP | 280.65 | XINP.NDP, XSUM.NDP |
| GP | 293.45 | XSUM.GP, XOUT.GP |
| GN | 274.25 | XSUM.GN, XOUT.GN |
| INP_P | 238.095 | XBIAS.INP_P, XINP.INP_P |
| INP_N | 234.895 | XBIAS.INP_N, XINP.INP_N |
| SUM_N, CAS_P, CAS_N, AB_P, AB_N | 159.655 to 172.455 | XBIAS to XSUM, across the bias mirror's rows |
| TRIM_N | 68.715 | XBIAS.TRIM_N, XTRIM.TRIM_N |

CLK runs only along the top edge above the sampler, so no strap of HOLD, GP, GN, PDP, PDN, NDP or NDN lies beside it. TRIM_N runs at the bottom, away from every clocked net.

### 4.3 Supplies

VDD and VSS each have three metal 5 straps, 5 um wide, from the left edge: one along the top row of leaves (sampler, input stage, summing stage, output stage), one to the bias mirror and one along the bottom (trim DAC, range select). Two metal 4 spines, 5 um wide, join them in the left margin, and the VDD and VSS pins sit on the top straps. Each landing has 12 via 3 and 3 via 4 cuts. The macro's peak supply current, 127.7 uA at ff_hot, is almost all the sampler's clock buffer (117 uA from VDD at the edge), in a transient of the extracted leaves at ff_hot from 0 to 24 us, with ammeters in a copy of the levels, which is not kept in the project. Along 100 squares of metal 5 at 36 mOhm a square (3.6 Ohm), the whole peak taken to the far end drops 0.46 mV, under the 1 mV that the straps are sized for.

### 4.4 Pins

The pins stand on the macro's edge, labelled as Magic ports in the order of the pippin_sh subcircuit line. VIN leaves the sampler below its hold square and CLK above it, so neither crosses HOLD. The pin map is given in the datasheet, Pippin-hold sample & hold, section 2. Magic writes the LEF with `lef write -hide`: class BLOCK, 546.955 by 346.320 um, each pin on its own metal and an obstruction over the rest of the cell.

## 5. Build and checks

The commands below build and check the layouts. The GDS, the LEF and every extraction stay under build/ and are never committed.

| Command | What it does |
|---|---|
| `make layout` | runs each leaf's script in Magic into build/gds/CELL.gds, then the top cell's into build/gds/pippin_sh.gds and build/lef/pippin_sh.lef (also part of `make build`) |
| `make layout-png` | renders each GDS to doc/img/CELL.png with tools/layout_png.py |
| `signoff extract signoff/CELL.toml CELL` | LVS match and the extracted netlist, in seconds |
| `signoff run signoff/CELL.toml` | DRC, LVS, extraction, the LEF where there is one, and the cell's own rows at five corners |

Each drawn leaf and the macro have a configuration of kind analog, with their own corners (tt, ss_cold, ff_hot, sf_cold and fs_hot) and their own rows on benches that hold that cell alone, fed by bench sources. DRC runs Magic's full rules and the kit's KLayout deck. LVS compares sizes within 1 % after merging parallel fingers and series resistors and dropping the shorted dummies. Extraction is capacitance only. The macro's configuration lists pippin_sh alone, with every level of the netlist as its schematic, so the whole macro is extracted flat with the wiring between its leaves, and its benches include no level of the hierarchy.

The planted faults of the layouts are listed below. Each is a patch that signoff applies to a copy of the project.

| Fault | Configuration | What it plants | Caught by |
|---|---|---|---|
| layout_pair_gate_swapped | signoff/pippin_inp.toml | the gate of one XMP1 finger on the INN track, in the layout only | LVS |
| zener_diode_narrowed | signoff/pippin_inp.toml | the Zener's diode PMOS at a quarter of the pair's W/L, netlist and layout alike | the gm row |
| range_divider_legs_swapped | signoff/pippin.toml | VOUT and DMID exchanged at the divider units' end segments, netlist and layout alike | range12_function_typical |
| bootstrap_bottom_to_vss | signoff/pippin.toml | the bootstrap's bottom plate on VSS during track, netlist and layout alike | sndr |
| top_n_outputs_crossed | signoff/pippin_sh.toml | the N pair's NDP and NDN lines crossed at the summing stage, netlist and strap list alike | function_typical |

The cells' own rows are listed below.

| Cell | Configuration | Row | Limit | Bench |
|---|---|---|---|---|
| pippin_sampler | signoff/pippin_sampler.toml | largest Vgs, Vgd or Vds of a 1.8 V device, supply ramp included | at most 1.98 V | benches/sampler_stress.sp |
| | | largest terminal voltage of a thick-oxide device | at most 5.5 V | benches/sampler_stress.sp |
| pippin_inp | signoff/pippin_inp.toml | gm deviation from its mean, 0.15 V to VDD-0.15 V (with the drawn bias mirror) | at most 15 % | benches/gm.sp |
| pippin_bias | signoff/pippin_bias.toml | largest line current deviation from its design ratio, lines at their clients' voltages | at most 5 % | benches/bias_lines.sp |
| pippin_sum | signoff/pippin_sum.toml | smaller sink drain-source voltage above saturation at the two folding nodes | at least 0.05 V | benches/sum_headroom.sp |
| pippin_trim | signoff/pippin_trim.toml | mean DAC step, codes 0 to 31, from a 62.5 nA line | 1.837 to 2.225 nA | benches/trim_step.sp |
| pippin_out | signoff/pippin_out.toml | quiescent current, gates from the class-AB translinear loop, VOUT at VDD/2 | 1.6 to 6.4 uA | benches/out_quiescent.sp |
| pippin_range | signoff/pippin_range.toml | divider gain against 2/3, from the ends of the input range | within 0.1 % | benches/range_ratio.sp |
| | | BUF less VOUT at DC in the 1.8 V range, ff_hot and fs_hot | at most 0.1 mV | benches/range_ratio.sp |
| | | filter resistance from BUF to VOUT in the 1.8 V range, tt | 133 to 160 kOhm | benches/range_ratio.sp |
| pippin_sh | signoff/pippin_sh.toml | held output 3 us into hold, 0.15 V to 1.45 V steps both ways | at most 1 mV | benches/macro_settle.sp |
| | | worst held sample against its input, tt | at most 10 mV | benches/macro_function.sp |
| | | bounding box of the top cell | at most 200,000 um² | |

## 6. Results

The figures below come from `signoff run` on each cell's configuration, on the extracted layout, in a CI run on a fresh clone for the unchanged cells and in a run on this design for pippin_sum, pippin_out and pippin_sh. Every configuration ends in SIGNOFF PASS. The area is the bounding box of the cell.

| Cell | Area (um²) | Wiring capacitance (fF) | Own row, worst | Corner |
|---|---|---|---|---|
| pippin_sampler | 9,805 | 477 | 1.852 V (1.8 V devices), 3.131 V (thick oxide) | fs_hot, ff_hot |
| pippin_inp | 14,025 | 927 | 8.33 % | tt |
| pippin_bias | 22,351 | 1,282 | 4.14 % | fs_hot |
| pippin_sum | 59,263 | 1,382 | 0.078 V | sf_cold |
| pippin_trim | 19,962 | 746 | 1.912 nA | ss_cold |
| pippin_out | 5,660 | 207 | 2.58 uA | sf_cold |
| pippin_range | 8,351 | 199 | gain 0.031 %, leakage 2.8e-5 mV, filter 136.6 kOhm | fs_hot, ff_hot, tt |
| leaves, sum of the bounding boxes | 139,417 | | | |
| pippin_sh | 189,420 | 6,082 | settling 0.058 mV, function 0.074 mV | fs_hot, tt |

Folding the resistors and gridding the bias mirror's capacitors changed three outlines, as listed below.

| Leaf | Before (um) | After (um) |
|---|---|---|
| pippin_range | 20.6 by 465.2 (9,587 um²) | 76.4 by 109.4 (8,351 um²) |
| pippin_out | 50.8 by 330.8 (16,788 um²) | 61.8 by 91.6 (5,660 um²) |
| pippin_bias | 260.5 by 336.0 (87,521 um²) | 234.2 by 95.4 (22,351 um²) |

The six leaves of the buffer took 207,286 um² before folding and take 129,612 um² now. The summing stage is the tallest leaf at 338 um and sets the macro's height, and about a third of its width is its riser bus of 53 nets. The datasheet, Pippin-hold sample & hold, section 11, gives the same figures with each row's limit, the sampler's hold-node capacitances and the whole macro's settling and function figures beside those of the macro's configuration.
