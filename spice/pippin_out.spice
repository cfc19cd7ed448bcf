*------------------------------------------------------------------------------
* pippin_out.spice  class-AB output with Miller compensation
*------------------------------------------------------------------------------

.subckt pippin_out VDD VSS GP GN VOUT

* push-pull pair, about 12 times the replicas in pippin_sum for 3.1 uA
* quiescent at tt. The PMOS at W/L 1.6 keeps GP at least 0.63 V below VDD
* at VDD-0.15 V and 85 C, which the top mirror and the PMOS cascode share.
XMPO VOUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6.3 L=4 ad=1.83 as=1.83 pd=13.18 ps=13.18
XMNO VOUT GN VSS VSS sky130_fd_pr__nfet_01v8     W=6.7 L=1 ad=1.94 as=1.94 pd=13.98 ps=13.98

* Miller capacitors, 0.7 pF each, bottom plate on VOUT. The load sits
* behind the output filter in pippin_range, which takes the noise above the
* loop's bandwidth, so the loop is set for acquisition. 0.6 pF reached a
* 1.5 us lead at fs_hot, but then no zero resistor held 55 deg through the
* pairs' crossover at both ss_cold and ff_hot.
XCCP CP VOUT sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6
XCCN CN VOUT sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6

* Zero resistors, about 249 kOhm, for a left-half-plane zero near 0.9 MHz.
* The input stage's gm is 1.4 times higher at -20 C than at 85 C, so a
* larger resistor speeds the hot corners and costs margin at the cold ones.
* With the loop loaded by the inverting pair's gates, 292 kOhm left 24.7 deg
* through the pairs' crossover at ss_cold and 205 kOhm 53.5 deg at ff_hot.
* Each is six equal segments of L 40.8 in series, so that the layout can
* fold it.
XRCPa GP     RCPM1  VSS sky130_fd_pr__res_high_po_0p35 L=40.8
XRCPb RCPM1  RCPM2  VSS sky130_fd_pr__res_high_po_0p35 L=40.8
XRCPc RCPM2  RCPM3  VSS sky130_fd_pr__res_high_po_0p35 L=40.8
XRCPd RCPM3  RCPM4  VSS sky130_fd_pr__res_high_po_0p35 L=40.8
XRCPe RCPM4  RCPM5  VSS sky130_fd_pr__res_high_po_0p35 L=40.8
XRCPf RCPM5  CP     VSS sky130_fd_pr__res_high_po_0p35 L=40.8
XRCNa GN     RCNM1  VSS sky130_fd_pr__res_high_po_0p35 L=40.8
XRCNb RCNM1  RCNM2  VSS sky130_fd_pr__res_high_po_0p35 L=40.8
XRCNc RCNM2  RCNM3  VSS sky130_fd_pr__res_high_po_0p35 L=40.8
XRCNd RCNM3  RCNM4  VSS sky130_fd_pr__res_high_po_0p35 L=40.8
XRCNe RCNM4  RCNM5  VSS sky130_fd_pr__res_high_po_0p35 L=40.8
XRCNf RCNM5  CN     VSS sky130_fd_pr__res_high_po_0p35 L=40.8

.ends pippin_out
