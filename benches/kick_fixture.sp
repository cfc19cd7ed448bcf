*------------------------------------------------------------------------------
* kick_fixture.sp  macro driving a switched 2 pF DAC
*------------------------------------------------------------------------------
* The DAC stands for the converter's capacitive DAC. At the start of hold the
* converter joins it to VOUT still charged to its previous conversion, which
* can sit at the far end of the range. The including deck drives the input
* SRC and the precharge level PRE, and sets range_v. VOUT carries no load but
* the DAC while it is joined.

.include benches/macro_core.sp
.include benches/macro_levels.sp

*---------------------------------------------------------------- precharge source resistor
RPRE PRE PREIN 10k

*---------------------------------------------------------------- switch drive
* TRK is high in track and HLD in hold, both from the bench clock. TRK falls
* with the macro's own clock and HLD rises one gate delay later.
XKT CKIN 0 0 VCK VCK TRK sky130_fd_sc_hd__inv_1
XKH TRK  0 0 VCK VCK HLD sky130_fd_sc_hd__inv_1

*---------------------------------------------------------------- precharge in track
XPN PREIN TRK DAC 0   sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPP PREIN HLD DAC VCK sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

*---------------------------------------------------------------- join in hold
* LVT devices hold the gate under 2 kOhm over the range at 1.62 V, -20 C (ss
* and sf), far below the divider's Thevenin resistance. A standard-threshold
* gate is nearly off near 1 V at sf_cold and adds a slow tail of its own.
XJN DAC HLD VOUT 0   sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XJP DAC TRK VOUT VCK sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

*---------------------------------------------------------------- DAC
XDAC DAC 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
