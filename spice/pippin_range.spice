*------------------------------------------------------------------------------
* pippin_range.spice  output range select, 1.8 V or 1.2 V converter
*------------------------------------------------------------------------------
* BUF is the output stage's own node, on which the buffer's loop closes.
*
* The divider doubles as the output filter. With RANGE low the bottom switch
* is off and the transmission gate ties the foot of the divider (DBOT) to
* BUF, so VOUT sees the upper leg in parallel with the lower one, 133 kOhm,
* and the 2 pF load makes a pole near 0.6 MHz. No DC current flows in either
* leg. The bottom switch's leakage at 85 C is drawn through the gate alone,
* not through the filter, and so leaves VOUT where it is. With RANGE high the
* gate is off and the divider is exactly as before, with its Thevenin
* resistance of 133 kOhm. A separate filter resistor in series with a gate
* from BUF to VOUT would lie in parallel with the upper leg and need a
* further 0.4 to 0.8 MOhm of poly, and its leakage would flow through it.

.subckt pippin_range VDD VSS BUF VOUT RANGE

*---------------------------------------------------------------- range inverter
XMIN RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

*---------------------------------------------------------------- divider and filter
* Three equal units near 200 kOhm, 0.6 MOhm in all. The total holds the
* Thevenin time constant at VOUT under 0.42 us with 2 pF at res and cap
* high, -20 C, in either range. W 0.69 halves the body mismatch of the ratio
* against W 0.35. Each unit is written as eight equal segments of L 53 in
* series, so that the layout can fold it. The segments keep the unit's
* body length, and their seven extra ends, the same in every unit, raise it
* from 200.2 to 203.9 kOhm (operating point of the schematic, tt).
XRD1a BUF    RD1M1  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD1b RD1M1  RD1M2  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD1c RD1M2  RD1M3  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD1d RD1M3  RD1M4  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD1e RD1M4  RD1M5  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD1f RD1M5  RD1M6  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD1g RD1M6  RD1M7  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD1h RD1M7  VOUT   VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD2a VOUT   RD2M1  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD2b RD2M1  RD2M2  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD2c RD2M2  RD2M3  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD2d RD2M3  RD2M4  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD2e RD2M4  RD2M5  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD2f RD2M5  RD2M6  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD2g RD2M6  RD2M7  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD2h RD2M7  DMID   VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD3a DMID   RD3M1  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD3b RD3M1  RD3M2  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD3c RD3M2  RD3M3  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD3d RD3M3  RD3M4  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD3e RD3M4  RD3M5  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD3f RD3M5  RD3M6  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD3g RD3M6  RD3M7  VSS sky130_fd_pr__res_high_po_0p69 L=53
XRD3h RD3M7  DBOT   VSS sky130_fd_pr__res_high_po_0p69 L=53

*---------------------------------------------------------------- 1.8 V range
* Gate from BUF to the divider's foot, on while RANGE is low. It sits in
* series with the 0.4 MOhm lower leg, so its resistance adds only a ninth
* of itself to the filter. L 0.5 holds its leakage at 85 C.
XMTN BUF RANGEB DBOT VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTP BUF RANGE  DBOT VDD sky130_fd_pr__pfet_01v8_lvt W=1.75 L=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08

*---------------------------------------------------------------- 1.2 V range
* Bottom switch at full gate drive, W/L 16, near 0.1 % of the lower leg.
* Nothing goes in the upper leg, where a device above VOUT would lack gate
* drive at 1.62 V and bend the gain at the top of the range.
XMSW DBOT RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends pippin_range
