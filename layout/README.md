# Pippin-hold input stage layout

The input stage of the hold buffer (pippin_inp) is drawn in Magic by one Tcl script, layout/pippin_inp.tcl, from the SKY130 device generators of the kit's Magic setup. Every transistor of the schematic is drawn in a cell that holds that one device, and the top cell places, wires and labels the copies. The drawn stage has the devices, sizes and nets of spice/pippin_inp.spice, and its estimated wire loads have been removed from that netlist.

![Drawn input stage](../doc/img/pippin_inp.png)

## 1. Floorplan and matching

The stage is built as five rows of transistors, each in its own guard ring. The gate wires of a row run in a metal 2 channel above it and the source and drain wires in a channel below it. Every channel reaches a bus of metal 3 risers on the left, one riser for each net. The Zener capacitor XCZG (cap_mim_m3_1, W 7 L 7) sits left of the bus, with its top plate on ZG and its bottom plate on SN.

The rows are listed below from the bottom up, with their devices from left to right. D marks a dummy.

| Row | Well and ring | Devices | Finger |
|---|---|---|---|
| N tail | substrate, ring at VSS | D, XMTN1 to XMTN5, XMBN, XMTN6 to XMTN9, D | nfet_01v8 W 4 L 2 |
| N pair, lower | substrate, ring at VSS | D, XMSN, XMZN, XMN1, XMN2, D | nfet_01v8_lvt W 1.6 L 20 (XMSN W 1.335) |
| N pair, upper | substrate, ring at VSS | D, XMN2, XMN1, XMZN, XMSN, D | as the lower row |
| P pair | n-well at SP, ring at SP | D, XMZP, XMP1, XMP2, XMP2, XMP1, XMZP, D, XMSH | pfet_01v8_lvt W 8.5 L 17 (XMSH W 4 L 1) |
| P tail | n-well at VDD, ring at VDD | D, XMTP1 to XMTP4, XMBP, XMRP, XMTP5 to XMTP8, D, XMCL | pfet_01v8_lvt W 8 L 2 |

Each input device is split into two fingers of half its width at the same L, and LVS merges them back. The P fingers are placed ABBA with the fingers of the diode PMOS XMZP outside them. The N fingers are narrow, so they are crossed over two rows instead of one long row. The pair devices, the diode NMOS XMZN and the sense device XMSN then each have their centroid at the middle of the two rows. Each Zener diode sits beside the pair device that it copies. The P pair, XMZP and the shunt XMSH share one n-well tied to SP, as in the schematic, and the P tail units sit in their own n-well at VDD. The Zener gate clamp XMCL is a tail-sized device at the end of the tail row, outside its dummy.

Every dummy has its gate, source, drain and body on the rail of its well (VSS, SP or VDD), so LVS drops it as shorted.

## 2. Ports

The ports are labelled as Magic ports on their metal 3 risers in the top cell, in the order of the subcircuit line. The inner nets SP, SN, ZM and ZG carry plain labels on their risers.

| Port | Description |
|---|---|
| VDD, VSS | supply and ground, the P-tail well and the substrate rings |
| INP, INN | gates of both input pairs |
| PDP, PDN | P-pair drains, to the NMOS folding nodes of the summing stage |
| NDP, NDN | N-pair drains, to the PMOS folding nodes of the summing stage |
| INP_P | gate line of the P tail, from the bias mirror |
| INP_N | gate line of the N tail, from the bias mirror |

## 3. Build and checks

The commands below build and check the stage. The GDS and every extraction stay under build/ and are never committed.

| Command | What it does |
|---|---|
| `make layout` | runs the script in Magic and writes build/gds/pippin_inp.gds (also part of `make build`) |
| `make layout-png` | renders the GDS to doc/img/pippin_inp.png with tools/layout_png.py |
| `signoff extract signoff/pippin_inp.toml pippin_inp` | LVS match and the extracted netlist, in seconds |
| `signoff run signoff/pippin_inp.toml` | DRC, LVS, extraction and the gm row at five corners, with the planted fault |

The configuration signoff/pippin_inp.toml is of kind analog and has its own corners (tt, ss_cold, sf_cold, ff_hot and fs_hot), the gm bench, and one row: the gm of the extracted stage must stay within 15 % of its mean from 0.15 V to VDD-0.15 V at every corner. DRC runs Magic's full rules and the kit's KLayout deck. LVS compares sizes within 1 % after merging parallel fingers and dropping the shorted dummies. Extraction is capacitance only.

The planted fault tests/faults/layout_pair_gate_swapped.patch moves the gate of one XMP1 finger to the INN track, and LVS must fail on it.

## 4. Results

The figures below come from `signoff run signoff/pippin_inp.toml` on the extracted layout. DRC (Magic and KLayout) reports no violation, LVS matches every device and port, and the planted fault is caught by LVS.

| Figure | Value |
|---|---|
| Cell area (bounding box) | 15,463 um² |
| Extracted wiring capacitance | 985 fF |

The gm of the extracted stage is given below at each corner. The bias mirror in the gm bench (pippin_bias) is simulated from its schematic, because it has no layout yet. signoff therefore marks the row as met on the schematic and fails it. The row stands in signoff/pending until the bias mirror is drawn, so the run ends in SIGNOFF OPEN.

| Corner | gm deviation (%) | Mean gm (uS) | P edge (V) | N edge (V) |
|---|---|---|---|---|
| tt | 8.31 | 8.87 | 1.250 | 0.511 |
| ss_cold | 9.20 | 9.80 | 0.916 | 0.556 |
| sf_cold | 9.05 | 9.99 | 0.862 | 0.506 |
| ff_hot | 7.28 | 7.99 | 1.601 | 0.465 |
| fs_hot | 6.39 | 7.85 | 1.659 | 0.515 |

The gm bench is a DC sweep, so wiring capacitance does not enter these figures. The N-pair devices are drawn as two fingers of half their width, whose narrow-width threshold shift lowers their gm, so the deviation is higher than an unsplit schematic gives.
