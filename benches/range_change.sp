Pippin-hold range change bench
*------------------------------------------------------------------------------
* range_change.sp  first held sample after RANGE changes
*------------------------------------------------------------------------------

* Three macros share the source and clock. RANGE of the first rises 10 ns
* before the third track starts and falls 10 ns before the fifth. The second
* stays in the 1.2 V range and the third in the 1.8 V range, so each first
* sample after a change has a steady twin.

.param level = {min(vdd - 0.15, 1.65)}

*---------------------------------------------------------------- supplies
VDD  VDD 0 {vdd}
VREF REF 0 1.8
VCKS VCK 0 {vdd}

*---------------------------------------------------------------- clock, 3 us track in 10 us
VCK  CKIN 0 PULSE(0 {vdd} 3u 1n 1n 7u 10u)

*---------------------------------------------------------------- source at the top of the 1.2 V range
VSRC SRC 0 {level}

*---------------------------------------------------------------- range, through a kit inverter
VRIN RIN 0 PWL(0 {vdd} 19.99u {vdd} 19.991u 0 39.99u 0 39.991u {vdd})
XRI  RIN 0 0 VCK VCK RANGE sky130_fd_sc_hd__inv_1

* code 16 on every macro
VT4 T4 0 {vdd}
VT0 T0 0 0

*---------------------------------------------------------------- range changing
RSRC1 SRC VIN1 10k
XCK1  CKIN 0 0 VCK VCK CLK sky130_fd_sc_hd__inv_1
IREF1 REF IB1 1u
XDUT1 VDD 0 VIN1 OUT1 CLK IB1 T4 T0 T0 T0 T0 RANGE pippin_sh
XCL1  OUT1 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

*---------------------------------------------------------------- 1.2 V range steady
RSRC2 SRC VIN2 10k
XCK2  CKIN 0 0 VCK VCK CLK2 sky130_fd_sc_hd__inv_1
IREF2 REF IB2 1u
XDUT2 VDD 0 VIN2 OUT2 CLK2 IB2 T4 T0 T0 T0 T0 VCK pippin_sh
XCL2  OUT2 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

*---------------------------------------------------------------- 1.8 V range steady
RSRC3 SRC VIN3 10k
XCK3  CKIN 0 0 VCK VCK CLK3 sky130_fd_sc_hd__inv_1
IREF3 REF IB3 1u
XDUT3 VDD 0 VIN3 OUT3 CLK3 IB3 T4 T0 T0 T0 T0 0 pippin_sh
XCL3  OUT3 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

.include spice/pippin_buf.spice
.include spice/pippin_sh.spice

* held values move by about 0.5 mV at the default tolerance
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(src) v(range) v(out1) v(out2) v(out3)
tran 10n 50u 0 50n
let clk = v(clk)
let vsrc = v(src)
let range = v(range)
let vout_change = v(out1)
let vout_high = v(out2)
let vout_low = v(out3)
wrdata held.txt clk vsrc range vout_change vout_high vout_low
.endc
.end
