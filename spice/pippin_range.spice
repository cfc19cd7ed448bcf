*------------------------------------------------------------------------------
* pippin_range.spice  output range select, 1.8 V or 1.2 V converter
*------------------------------------------------------------------------------
* BUF is the output stage's own node, on which the buffer's loop closes.

.subckt pippin_range VDD VSS BUF VOUT RANGE

*---------------------------------------------------------------- range inverter
XMIN RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

*---------------------------------------------------------------- 1.8 V range
* Transmission gate, on while RANGE is low. LVT keeps it near 7 kOhm at
* mid-rail, 1.62 V and -20 C, so the 2 pF load sits behind a pole above
* 10 MHz. L 0.5 rather than minimum holds its leakage at 85 C, which the
* divider's Thevenin resistance turns into an error in the 1.2 V range.
XMTN BUF RANGEB VOUT VSS sky130_fd_pr__nfet_01v8_lvt W=1.75 L=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08
XMTP BUF RANGE  VOUT VDD sky130_fd_pr__pfet_01v8_lvt W=3.5  L=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58

*---------------------------------------------------------------- 1.2 V range
* Three equal units near 200 kOhm, 0.6 MOhm in all. The total holds the
* Thevenin time constant at VOUT under 0.42 us with 2 pF at res and cap
* high, -20 C. W 0.69 halves the body mismatch of the ratio against W 0.35.
XRD1 BUF  VOUT VSS sky130_fd_pr__res_high_po_0p69 L=424
XRD2 VOUT DMID VSS sky130_fd_pr__res_high_po_0p69 L=424
XRD3 DMID DBOT VSS sky130_fd_pr__res_high_po_0p69 L=424

* Bottom switch at full gate drive, W/L 16, near 0.1 % of the lower leg.
* Nothing goes in the upper leg, where a device above VOUT would lack gate
* drive at 1.62 V and bend the gain at the top of the range.
XMSW DBOT RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends pippin_range
