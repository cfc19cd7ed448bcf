*------------------------------------------------------------------------------
* pippin_sampler.spice  bootstrapped sampling switch and hold capacitor
*------------------------------------------------------------------------------

.subckt pippin_sampler VDD VSS CLK VIN HOLD

* clock buffer
XMI1N CKB CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMI1P CKB CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMI2N CK  CKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMI2P CK  CKB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N CKD CK  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI3P CKD CK  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCD   CKD VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* bootstrap capacitor, top plate on TOP
XCB TOP BOT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5

* gate pull-down, early on and late off
XMGE  G   CKB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMGL  G   CKD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* late pull-downs of bottom plate and charge gate
XMBOT BOT CKD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHOF H   CKD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* top plate charge
XMCHG TOP H   VDD TOP sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floating inverter between the plates
XMZP  Z   G   TOP TOP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZN  Z   G   BOT VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZK  Z   CK  BOT VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* capacitor across gate and input
XMTG  G   Z   TOP TOP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTH  H   Z   TOP TOP sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN  BOT G   VIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampling switch
XMSW  HOLD G  VIN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor
XCH1 HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8
XCH2 HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8
XCH3 HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8
XCH4 HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=16.8 L=16.8

* wire loads
Ccw_top  TOP  VSS 10f
Ccw_g    G    VSS 5f
Ccw_bot  BOT  VSS 5f
Ccw_hold HOLD VSS 5f

.ends pippin_sampler
