*------------------------------------------------------------------------------
* pippin_out.spice  class-AB output with Miller compensation
*------------------------------------------------------------------------------

.subckt pippin_out VDD VSS GP GN VOUT

* push-pull pair, 2.5 uA quiescent from the 1/10 replicas in pippin_sum
XMPO VOUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.3 L=2 ad=1.83 as=1.83 pd=13.18 ps=13.18
XMNO VOUT GN VSS VSS sky130_fd_pr__nfet_01v8 W=6.7 L=1 ad=1.94 as=1.94 pd=13.98 ps=13.98

* Miller capacitors, 0.5 pF each, bottom plate on VOUT
XCCP CP VOUT sky130_fd_pr__cap_mim_m3_1 W=18.7 L=18.7
XCCN CN VOUT sky130_fd_pr__cap_mim_m3_1 W=18.7 L=18.7

* zero-setting resistors near 1/gm of the output pair
XRCP GP CP VSS sky130_fd_pr__res_high_po W=0.35 L=30
XRCN GN CN VSS sky130_fd_pr__res_high_po W=0.35 L=30

Ccw_out VOUT VSS 10f

.ends pippin_out
