*------------------------------------------------------------------------------
* pippin_inp.spice  constant-gm complementary input stage with electronic Zener
*------------------------------------------------------------------------------
* The P pair, the Zener PMOS and the shunt share one n-well tied to SP, so
* the P devices carry no body effect.

.subckt pippin_inp VDD VSS INP INN PDP PDN NDP NDN INP_P INP_N

*------------------------------------------------------------------------------
* input pairs
*------------------------------------------------------------------------------
* P pair, 289 um2 a device, W/L for 0.08 V overdrive at sf_cold. The area
* holds the weighting shift at 0.9 V, 1.62 V and -20 C, where the P pair
* nears its edge. At 400 um2 the gate charge left 1.8 mV of settle history
* at fs_hot.
XMP1 PDP INP SP  SP  sky130_fd_pr__pfet_01v8_lvt W=17 L=17   ad=4.93 as=4.93 pd=34.58 ps=34.58
XMP2 PDN INN SP  SP  sky130_fd_pr__pfet_01v8_lvt W=17 L=17   ad=4.93 as=4.93 pd=34.58 ps=34.58
* N pair, 64 um2 a device, overdrive near that of the P pair, L at the
* model's 20 um limit
XMN1 NDP INP SN  VSS sky130_fd_pr__nfet_01v8_lvt W=3.2 L=20 ad=0.93 as=0.93 pd=6.98 ps=6.98
XMN2 NDN INN SN  VSS sky130_fd_pr__nfet_01v8_lvt W=3.2 L=20 ad=0.93 as=0.93 pd=6.98 ps=6.98

*------------------------------------------------------------------------------
* electronic Zener
*------------------------------------------------------------------------------
* diode pair at the W/L of the pairs' devices
* The diode PMOS needs the P device's current density, not its area, so it
* is a quarter of it. Its gate and junctions sit on SP, which must slew with
* the output on a rising step.
XMZP ZM  ZM  SP  SP  sky130_fd_pr__pfet_01v8_lvt W=8.5 L=8.5 ad=2.47 as=2.47 pd=17.58 ps=17.58
XMZN ZM  ZM  SN  VSS sky130_fd_pr__nfet_01v8_lvt W=3.2 L=20 ad=0.93 as=0.93 pd=6.98 ps=6.98
* Sense at 1/1.2 of the diode NMOS in width, with L at its limit, so the
* diodes run at 1.2 times IREF and each pair carries a third of I_T in the
* plateau, not a quarter. In moderate inversion a quarter leaves the plateau
* gm near 18 % below the rails.
XMSN ZG  ZM  SN  VSS sky130_fd_pr__nfet_01v8_lvt W=2.67 L=20 ad=0.77 as=0.77 pd=5.92 ps=5.92
* shunt, takes about 1 uA in the plateau with its gate above SN
XMSH SN  ZG  SP  SP  sky130_fd_pr__pfet_01v8_lvt W=4  L=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
* The regulation loop oscillates without this capacitor. 0.1 pF from ZG to
* SN leaves it more than 80 degrees of phase margin at every corner. ZG must
* slew about 1.3 V when the N pair turns on, and 0.2 pF kept it moving into
* hold, which kicked the hold node through the P pair's gates.
XCZG ZG  SN  sky130_fd_pr__cap_mim_m3_1 W=7  L=7

*------------------------------------------------------------------------------
* P tail and Zener reference
*------------------------------------------------------------------------------
* Units work in weak inversion, so the tail saturates near 0.07 V.
* diode for the bias sink
XMBP  INP_P INP_P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* P tail, 8 units for I_T
XMTP1 SP    INP_P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTP2 SP    INP_P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTP3 SP    INP_P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTP4 SP    INP_P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTP5 SP    INP_P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTP6 SP    INP_P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTP7 SP    INP_P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTP8 SP    INP_P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Zener reference IREF, one unit
XMRP  ZG    INP_P VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Clamps ZG near INN + |Vtp| while the N pair is off, within about 0.3 V of
* the level that it needs at the N pair's edge, where it slews only on the
* small excess of sense current. The body on VDD keeps it off in the
* plateau at 85 C. It returns IREF to VSS, so the P pair's current is
* unchanged. A tail unit, so it sits in the tail row.
XMCL  VSS   INN   ZG  VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

*------------------------------------------------------------------------------
* N tail
*------------------------------------------------------------------------------
* diode for the bias source, same weak-inversion unit
XMBN  INP_N INP_N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* N tail, 8 units for I_T and a ninth that returns the sense current
XMTN1 SN    INP_N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN2 SN    INP_N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN3 SN    INP_N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN4 SN    INP_N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN5 SN    INP_N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN6 SN    INP_N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN7 SN    INP_N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN8 SN    INP_N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN9 SN    INP_N VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends pippin_inp
