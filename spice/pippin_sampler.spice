*------------------------------------------------------------------------------
* pippin_sampler.spice  bootstrapped sampling switch and hold capacitor
*------------------------------------------------------------------------------

.subckt pippin_sampler VDD VSS CLK VIN HOLD

* ---------------------------------------------------------------- clock buffer
* All but MIN and MSW are thick oxide (g5v0d10v5). A 1.8 V inverter at
* VDD = 1.98 V already passes 1.98 V gate to drain by its Miller overshoot,
* and the plate devices see up to VIN + VDD.

* sub-ns edge into MGE
XMI1N CKB    CLK    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1.5  L=0.5  ad=0.44 as=0.44 pd=3.58 ps=3.58
XMI1P CKB    CLK    VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 W=3    L=0.5  ad=0.87 as=0.87 pd=6.58 ps=6.58

* light load, MZK and delay stage
XMI2N CK     CKB    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58
XMI2P CK     CKB    VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

* CKD lags CKB by 1.6 to 13 ns over the corners, so the bottom plate and CHARGE
* are pulled down only after the switch has opened, and GATE is let go only
* after LINK has fallen.
XMI3N CKD    CK     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI3P CKD    CK     VDD    VDD    sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XCD   CKD    VSS    sky130_fd_pr__cap_mim_m3_1 W=4 L=4

* ---------------------------------------------------------------- plates
* Boost near 0.8 VDD. It is sized against the switch gate and the plate
* parasitics, and the hold capacitor does not load it. Gate to drain stays
* under 1.67 V during a full-scale step through 10 kOhm at ff_hot and fs_hot,
* where the switch lags the input.
XCB   TOP    BOTTOM sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* Holds the bottom plate still while the gate falls. Without it the falling
* gate drags both plates, and VIN through MIN, and the pedestal spread across
* the input range grows by up to 0.05 mV.
XCBG  BOTTOM VSS    sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* ---------------------------------------------------------------- hold phase
* fast fall, sets sampling instant
XMGE  GATE   CKB    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1.5  L=0.5  ad=0.44 as=0.44 pd=3.58 ps=3.58

* keeps GATE at VSS through the CKB edge
XMGL  GATE   CKD    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1.5  L=0.5  ad=0.44 as=0.44 pd=3.58 ps=3.58

* late plate discharge
XMBOT BOTTOM CKD    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHOF CHARGE CKD    VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.5  L=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58

* Top plate recharge within the hold. Driven from GATE it would conduct back
* into VDD as soon as the gate starts to fall, while the switch is still on.
XMCHG TOP    CHARGE VDD    TOP    sky130_fd_pr__pfet_g5v0d10v5 W=1    L=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- plate inverter
* LINK is GATE inverted between the plates

* weak, loses to MZK at track start
XMZP  LINK   GATE   TOP    TOP    sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* holds LINK through the track
XMZN  LINK   GATE   BOTTOM VSS    sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* track start
XMZK  LINK   CK     BOTTOM VSS    sky130_fd_pr__nfet_g5v0d10v5 W=1    L=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- track phase
* weak, little top plate charge lost as the gate falls
XMTG  GATE   LINK   TOP    TOP    sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTH  CHARGE LINK   TOP    TOP    sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2    ad=0.12 as=0.12 pd=1.42 ps=1.42

* minimum, small load on GATE
XMIN  BOTTOM GATE   VIN    VSS    sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- switch
* Ron 1.1 to 2.9 kOhm, under a third of the source's 10 kOhm, so the track
* time constant with the hold capacitor is 59 to 84 ns. Twice the width would
* save only 5 to 10 ns and nearly double the pedestal. L above minimum for
* hold leakage, short enough that the body effect barely changes the channel
* charge across the range.
XMSW  HOLD   GATE   VIN    VSS    sky130_fd_pr__nfet_01v8      W=1    L=0.2  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- hold capacitor
* 5.25 pF at cap low, 5.94 pF typical. The size is set by the input pairs'
* gate capacitance to their tails, which still move after the edge and which
* the hold node follows by about 0.17. Four units, because the MIM device is
* drawn at most 30 um a side.
XCH1  HOLD   VSS    sky130_fd_pr__cap_mim_m3_1 W=27.1 L=27.1
XCH2  HOLD   VSS    sky130_fd_pr__cap_mim_m3_1 W=27.1 L=27.1
XCH3  HOLD   VSS    sky130_fd_pr__cap_mim_m3_1 W=27.1 L=27.1
XCH4  HOLD   VSS    sky130_fd_pr__cap_mim_m3_1 W=27.1 L=27.1

.ends pippin_sampler
