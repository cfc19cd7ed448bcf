Pippin-hold startup bench
*------------------------------------------------------------------------------
* startup.sp  supply ramp with clock and reference running
*------------------------------------------------------------------------------

*---------------------------------------------------------------- supplies, 10 us ramp
* The clock driver shares the ramp, the reference runs from its own supply.
VDD  VDD 0 PWL(0 0 10u {vdd})
VREF REF 0 1.8
IREF REF IBIAS 1u
VCK  CKIN 0 PULSE(0 {vdd} 3u 1n 1n 7u 10u)
XCK  CKIN 0 0 VDD VDD CLK sky130_fd_sc_hd__inv_1

*---------------------------------------------------------------- source
VSRC SRC 0 0.9

*---------------------------------------------------------------- macro, code 16
* code 16 follows the supply
VT4 TRIM4 VDD 0
VT3 TRIM3 0 0
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0
RSRC SRC VIN 10k
XDUT VDD 0 VIN VOUT CLK IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 0 pippin_sh
XCL  VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

.include spice/pippin_buf.spice
.include spice/pippin_sh.spice

* held values move by about 0.5 mV at the default tolerance
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(src) v(vout) v(vdd)
tran 10n 40u 0 50n
let clk = v(clk)
let vsrc = v(src)
let vout = v(vout)
let vdd = v(vdd)
wrdata held.txt clk vsrc vout vdd
.endc
.end
