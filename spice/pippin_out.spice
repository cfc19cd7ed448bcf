*------------------------------------------------------------------------------
* pippin_out.spice  class-AB output with Miller compensation
*------------------------------------------------------------------------------

.subckt pippin_out VDD VSS GP GN VOUT

* push-pull pair, 15 times the replicas in pippin_sum for about 2.5 uA
* quiescent. The PMOS is held to W/L 3 so that GP stays low enough for the
* PMOS cascode at 85 C.
XMPO VOUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.3 L=2 ad=1.83 as=1.83 pd=13.18 ps=13.18
XMNO VOUT GN VSS VSS sky130_fd_pr__nfet_01v8     W=6.7 L=1 ad=1.94 as=1.94 pd=13.98 ps=13.98

* Miller capacitors, 0.7 pF each, bottom plate on VOUT. 0.6 pF left 53 deg
* of margin at sf_cold once the top mirror grew to 64 um2.
XCCP CP VOUT sky130_fd_pr__cap_mim_m3_1 W=18.7 L=18.7
XCCN CN VOUT sky130_fd_pr__cap_mim_m3_1 W=18.7 L=18.7

* Zero resistors, about 30 kOhm. Above 1/gm of either output device, so the
* zero sits in the left half plane.
XRCP GP CP VSS sky130_fd_pr__res_high_po W=0.35 L=30
XRCN GN CN VSS sky130_fd_pr__res_high_po W=0.35 L=30

Ccw_out VOUT VSS 10f

.ends pippin_out
