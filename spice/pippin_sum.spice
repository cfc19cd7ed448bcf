*------------------------------------------------------------------------------
* pippin_sum.spice  folded-cascode summing stage, class-AB control
*------------------------------------------------------------------------------
* The left branch carries a replica of the floating control, so both
* branches of the PMOS mirror sit at the same drain voltage.

.subckt pippin_sum VDD VSS PDP PDN NDP NDN GP GN SUM_N CAS_P CAS_N AB_P AB_N

*---------------------------------------------------------------- bias
* bottom sink gate, 8:1 from SUM_N
XMNBD SUM_N SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascode gate, starved diode sets PDP, PDN near 0.3 V
XMNCD CAS_N CAS_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS cascode gate, starved diode sets NDP, NDN near VDD-0.3 V
XMPCD CAS_P CAS_P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* class-AB gate bias, replicas at the density of the output pair (1/15)
* and of the floating control devices (1/4)
XMAP1 ABP1 ABP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP2 AB_P AB_P ABP1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN2 AB_N AB_N ABN1 VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAN1 ABN1 ABN1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

*---------------------------------------------------------------- left branch
* Top mirror 64 um2, L 8. Its gm is three times the input gm, so its
* mismatch dominated the untrimmed offset at 16 um2.
XMP1  NDN X     VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascodes, short L for headroom at the top of the range
XMPC1 X   CAS_P NDN VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* floating replica, weak inversion so the stack fits at 1.62 V
XMAB1 Y   AB_P  X   VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAB2 X   AB_N  Y   VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC1 Y   CAS_N PDN VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Sink, eight units of the diode, 2 uA. A single W 8 device gave 11:1
* through the narrow-width shift of the W 1 diode.
XMN1a PDN SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1b PDN SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1c PDN SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1d PDN SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1e PDN SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1f PDN SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1g PDN SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1h PDN SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

*---------------------------------------------------------------- right branch
XMP2  NDP X     VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* as the left branch
XMPC2 GP  CAS_P NDP VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAB3 GN  AB_P  GP  VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAB4 GP  AB_N  GN  VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC2 GN  CAS_N PDP VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sink, eight units of the diode, 2 uA
XMN2a PDP SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2b PDP SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2c PDP SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2d PDP SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2e PDP SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2f PDP SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2g PDP SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2h PDP SUM_N VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

*---------------------------------------------------------------- wire loads
Ccw_x  X   VSS 5f
Ccw_y  Y   VSS 5f
Ccw_gp GP  VSS 5f
Ccw_gn GN  VSS 5f

.ends pippin_sum
