Pippin-hold output stage quiescent bench
*------------------------------------------------------------------------------
* out_quiescent.sp  output stage quiescent current
*------------------------------------------------------------------------------
* The gates are driven as pippin_sum drives them: kit devices of the sizes
* of its class-AB replicas and floating pair, fed by bench currents for one
* bias unit and for the cascode branch, set the translinear loop. A bench
* servo on the branch holds VOUT at mid-supply with no load, as the
* buffer's loop does. Each output device's current is read from its own
* supply.

*---------------------------------------------------------------- supplies
VDD  VDD  0 {vdd}
VDDO VDDO 0 {vdd}
VSSO VSSO 0 0

*---------------------------------------------------------------- class-AB bias, one unit each
IABP AB_P 0 0.25u
XAP1 ABP1 ABP1 VDD  VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=3.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAP2 AB_P AB_P ABP1 VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IABN VDD AB_N 0.25u
XAN2 AB_N AB_N ABN1 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAN1 ABN1 ABN1 0    0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42

*---------------------------------------------------------------- floating pair and cascode branch
* The branch carries the 2 uA sink less the P pair's third of I_T.
XAB3 GN AB_P GP VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XAB4 GP AB_N GN 0   sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
IBRP VDD GP 1.33u
IBRN GN  0  1.33u

* servo, ideal because it stands for the loop outside the block
VMID MID 0 {vdd / 2}
GSRV GP 0 OUT MID 1m

*---------------------------------------------------------------- output stage
XDUT VDDO VSSO GP GN OUT pippin_out

.control
option numdgt=9
op
let source_ua = -i(vddo) * 1e6
let sink_ua = i(vsso) * 1e6
let quiescent_ua = min(source_ua, sink_ua)
let out_error_mv = (v(out) - v(mid)) * 1e3
echo "source_ua = $&source_ua"
echo "sink_ua = $&sink_ua"
echo "quiescent_ua = $&quiescent_ua"
echo "out_error_mv = $&out_error_mv"
.endc
.end
