*------------------------------------------------------------------------------
* pippin_sum.spice  folded-cascode summing stage, class-AB control
*------------------------------------------------------------------------------
* The left branch carries the NMOS half of the floating control, which takes
* the whole branch current, so Y stays a low-impedance node at every level.

.subckt pippin_sum VDD VSS PDP PDN NDP NDN GP GN SUM_N CAS_P CAS_N AB_P AB_N

*---------------------------------------------------------------- bias
* Every resistor is 57.1 kOhm of res_high_po_1p41, written as two equal
* segments of L 123.07 in series so that the layout can fold it. Each
* segment carries its own end resistance, so the pair is shorter than the
* single unit of L 247.25 that it replaces. The chains copy the sink
* resistor, so they use the same segments.

* bottom sink gate, 8:1 from SUM_N, same size as the sink units, its source
* resistor eight of the sink's in series
XMNBD SUM_N SUM_N SD0 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRBD1a SD0 RBD1M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD1b RBD1M SD1 VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD2a SD1 RBD2M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD2b RBD2M SD2 VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD3a SD2 RBD3M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD3b RBD3M SD3 VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD4a SD3 RBD4M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD4b RBD4M SD4 VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD5a SD4 RBD5M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD5b RBD5M SD5 VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD6a SD5 RBD6M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD6b RBD6M SD6 VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD7a SD6 RBD7M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD7b RBD7M SD7 VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD8a SD7 RBD8M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRBD8b RBD8M VSS VSS sky130_fd_pr__res_high_po_1p41 L=123.07

* NMOS cascode gate. The starved diode is of the cascode's own type, and its
* source sits on eight sink resistors in series, which at an eighth of the
* sink current copy SN1. PDP and PDN then follow the sinks' source across
* corners, keeping the sinks saturated without starving the P pair at 0.15 V.
* At W 0.42 the narrow-width shift lifted PDP at fs_hot, where the P pair has
* the least room.
XMNCD CAS_N CAS_N CD0 VSS sky130_fd_pr__nfet_01v8_lvt W=0.8 L=18.5 ad=0.23 as=0.23 pd=2.18 ps=2.18
XRCD1a CD0 RCD1M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD1b RCD1M CD1 VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD2a CD1 RCD2M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD2b RCD2M CD2 VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD3a CD2 RCD3M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD3b RCD3M CD3 VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD4a CD3 RCD4M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD4b RCD4M CD4 VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD5a CD4 RCD5M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD5b RCD5M CD5 VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD6a CD5 RCD6M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD6b RCD6M CD6 VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD7a CD6 RCD7M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD7b RCD7M CD7 VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD8a CD7 RCD8M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRCD8b RCD8M VSS VSS sky130_fd_pr__res_high_po_1p41 L=123.07

* PMOS cascode gate. The starved diode sets NDP, NDN so that the top mirror
* sits about 0.1 V above its Vdsat at VDD-0.15 V, 85 C, and the cascode
* takes the rest of the output PMOS's source-gate voltage.
XMPCD CAS_P CAS_P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* class-AB gate bias, replicas at the density of the output pair (about
* 1/12, 3.1 uA quiescent at tt) and of the floating control devices (1/4)
XMAP1 ABP1 ABP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=3.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP2 AB_P AB_P ABP1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN2 AB_N AB_N ABN1 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN1 ABN1 ABN1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42

*---------------------------------------------------------------- left branch
* Top mirror, W/L 2 for a Vdsat near 0.27 V at ff_hot, so that it and the
* cascode fit under GP at VDD-0.15 V. Its gm is twice the input gm. Its
* gate area sets how fast X recovers after the N pair has carried the whole
* tail through a falling step, so it is 144.5 um2: at 288 um2 X took 2 us
* and a falling step needed a 2.5 us lead at fs_hot, and at 72 um2 the loop
* rang at sf_cold. The trim absorbs the larger offset share.
XMP1  NDN X     VDD VDD sky130_fd_pr__pfet_01v8_lvt W=17 L=8.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
* cascodes, W/L 16 for a Vdsat near 0.1 V at the top of the range
XMPC1 X   CAS_P NDN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS of the floating control alone, weak inversion so the stack fits at
* 1.62 V. A PMOS of the control beside it took the whole branch below the
* pairs' crossover, where X sits highest, and cut this device off. Y then
* floated on the drains, a slow pole in the inverting side's signal.
XMAB2 X   AB_N  Y   VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCY   Y   VSS   sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XMNC1 Y   CAS_N PDN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Sink, eight units of the diode, 2 uA. A single W 8 device gave 11:1
* through the narrow-width shift of the W 1 diode. The units run in weak
* inversion, where gm is set by the current, so only area lowers their
* offset share. L 20 at W/L 1/4 gave 0.7 mV.
* The source resistor, about 57 kOhm (gm R near 2), cuts the sinks' output
* noise, which was the largest share of the buffer's. Its 0.12 V drop is
* what the cascode bias replicates.
XMN1a PDN SUM_N SN1 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1b PDN SUM_N SN1 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1c PDN SUM_N SN1 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1d PDN SUM_N SN1 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1e PDN SUM_N SN1 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1f PDN SUM_N SN1 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1g PDN SUM_N SN1 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1h PDN SUM_N SN1 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRN1a SN1 RN1M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRN1b RN1M VSS VSS sky130_fd_pr__res_high_po_1p41 L=123.07

*---------------------------------------------------------------- right branch
XMP2  NDP X     VDD VDD sky130_fd_pr__pfet_01v8_lvt W=17 L=8.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
* as the left branch
XMPC2 GP  CAS_P NDP VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMAB3 GN  AB_P  GP  VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAB4 GP  AB_N  GN  VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC2 GN  CAS_N PDP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sink, eight units of the diode, 2 uA, degenerated as the left one
XMN2a PDP SUM_N SN2 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2b PDP SUM_N SN2 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2c PDP SUM_N SN2 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2d PDP SUM_N SN2 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2e PDP SUM_N SN2 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2f PDP SUM_N SN2 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2g PDP SUM_N SN2 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2h PDP SUM_N SN2 VSS sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRN2a SN2 RN2M VSS sky130_fd_pr__res_high_po_1p41 L=123.07
XRN2b RN2M VSS VSS sky130_fd_pr__res_high_po_1p41 L=123.07

.ends pippin_sum
