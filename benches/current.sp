Pippin-hold current bench
*------------------------------------------------------------------------------
* current.sp  macro supply current in steady state
*------------------------------------------------------------------------------

*---------------------------------------------------------------- supplies
VDD  VDD 0 {vdd}
VREF REF 0 1.8
IREF REF IBIAS 1u

*---------------------------------------------------------------- clock, 3 us track in 10 us
* The driving inverter has its own supply, so VDD carries the macro alone.
VCKS VCK 0 {vdd}
VCK  CKIN 0 PULSE(0 {vdd} 3u 1n 1n 7u 10u)
XCK  CKIN 0 0 VCK VCK CLK sky130_fd_sc_hd__inv_1

*---------------------------------------------------------------- source
VSRC SRC 0 0.9

*---------------------------------------------------------------- macro, code 16
VT4 TRIM4 0 {vdd}
VT3 TRIM3 0 0
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0
RSRC SRC VIN 10k
XDUT VDD 0 VIN VOUT CLK IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 pippin_sh
XCL  VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

.include spice/pippin_buf.spice
.include spice/pippin_sh.spice

.control
option numdgt=9
save i(vdd)
tran 10n 30u 0 50n
meas tran idd_avg avg i(vdd) from=10u to=30u
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
