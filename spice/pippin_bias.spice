*------------------------------------------------------------------------------
* pippin_bias.spice  bias mirror from the reference current
*------------------------------------------------------------------------------
* Units: nfet_01v8 W 2 L 20 and pfet_01v8_lvt W 4 L 10, 0.25 uA each, sized
* for matching because the input tails mirror them. Both run in moderate
* inversion, since at W/L 1/4 and 1 DIBL in weak inversion moved TRIM_N 7 %
* off its ratio with its client's voltage. The PMOS gate area is kept small
* so that the lines settle to 1 % within about 4 us of the reference.
* Sinks (*_P) pull from PMOS diodes in the client block, sources (*_N) push
* into NMOS diodes there, so no gate line runs between blocks.

.subckt pippin_bias VDD VSS IBIAS INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N

* reference diode, 1 uA in four units
XMD1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sinks
XMS1 INP_P IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 CAS_P IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 AB_P  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS side, one unit turned up
XMS4 PB    IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD PB    PB    VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sources
XMP1 INP_N  PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 SUM_N  PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 CAS_N  PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 AB_N   PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Trim DAC reference, four units in series for a quarter unit, so the trim
* unit stays a fixed fraction of the tail current with fewer reference devices
XMP5A TS1    PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5B TS2    PB TS1 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5C TS3    PB TS2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5D TRIM_N PB TS3 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Line filters, to the rail of each client diode. With the diodes near
* 150 kOhm, 3 pF puts the pole near 350 kHz, under the loop's unity-gain
* frequency. The tail lines get 1 pF only, because a full-scale step kicks
* them through the tail devices and 3 pF left 0.5 mV of settle history.
XCF_INP_P   INP_P VDD sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCF_INP_N   INP_N VSS sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* The 3 pF filters are four units of 19.35 um each, the area of one
* 38.7 um plate, because the MIM generator stops at 30 um.
XCF_AB_P_1  AB_P  VDD sky130_fd_pr__cap_mim_m3_1 W=19.35 L=19.35
XCF_AB_P_2  AB_P  VDD sky130_fd_pr__cap_mim_m3_1 W=19.35 L=19.35
XCF_AB_P_3  AB_P  VDD sky130_fd_pr__cap_mim_m3_1 W=19.35 L=19.35
XCF_AB_P_4  AB_P  VDD sky130_fd_pr__cap_mim_m3_1 W=19.35 L=19.35
XCF_AB_N_1  AB_N  VSS sky130_fd_pr__cap_mim_m3_1 W=19.35 L=19.35
XCF_AB_N_2  AB_N  VSS sky130_fd_pr__cap_mim_m3_1 W=19.35 L=19.35
XCF_AB_N_3  AB_N  VSS sky130_fd_pr__cap_mim_m3_1 W=19.35 L=19.35
XCF_AB_N_4  AB_N  VSS sky130_fd_pr__cap_mim_m3_1 W=19.35 L=19.35
XCF_CAS_N_1 CAS_N VSS sky130_fd_pr__cap_mim_m3_1 W=19.35 L=19.35
XCF_CAS_N_2 CAS_N VSS sky130_fd_pr__cap_mim_m3_1 W=19.35 L=19.35
XCF_CAS_N_3 CAS_N VSS sky130_fd_pr__cap_mim_m3_1 W=19.35 L=19.35
XCF_CAS_N_4 CAS_N VSS sky130_fd_pr__cap_mim_m3_1 W=19.35 L=19.35

.ends pippin_bias
