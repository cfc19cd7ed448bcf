*------------------------------------------------------------------------------
* pippin_out.spice  class-AB output with Miller compensation
*------------------------------------------------------------------------------

.subckt pippin_out VDD VSS GP GN VOUT

* push-pull pair, about 12 times the replicas in pippin_sum for 3.1 uA
* quiescent at tt. The PMOS at W/L 1.6 keeps GP at least 0.63 V below VDD
* at VDD-0.15 V and 85 C, which the top mirror and the PMOS cascode share.
XMPO VOUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.3 L=4 ad=1.83 as=1.83 pd=13.18 ps=13.18
XMNO VOUT GN VSS VSS sky130_fd_pr__nfet_01v8     W=6.7 L=1 ad=1.94 as=1.94 pd=13.98 ps=13.98

* Miller capacitors, 1 pF each, bottom plate on VOUT. 0.6 pF left 53 deg
* of margin at sf_cold once the top mirror grew to 64 um2. 0.7 pF fell under
* 60 deg at ff_hot with the sink resistors. 1 pF also narrows the noise
* bandwidth, and settling stays under 0.12 mV.
XCCP CP VOUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XCCN CN VOUT sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2

* Zero resistors, about 190 kOhm, which puts the left-half-plane zero near
* 0.9 MHz, under the output pole. 30 kOhm left 45 deg at sf_cold once the
* top mirror went to W/L 2.
XRCP GP CP VSS sky130_fd_pr__res_high_po_0p35 L=190
XRCN GN CN VSS sky130_fd_pr__res_high_po_0p35 L=190

.ends pippin_out
