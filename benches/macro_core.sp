*------------------------------------------------------------------------------
* macro_core.sp  supplies, clock, source resistor and macro, no load
*------------------------------------------------------------------------------
* The including deck drives SRC and sets range_v, 0 for the 1.8 V range or
* {vdd} for the 1.2 V range. A deck that simulates the macro from its levels
* also includes macro_levels.sp, and one on the extracted top cell does not.

*---------------------------------------------------------------- supplies
VDD  VDD 0 {vdd}
VREF REF 0 1.8
IREF REF IBIAS 1u

*---------------------------------------------------------------- clock, 3 us track in 10 us
* The driving inverter has its own supply, so VDD carries the macro alone.
VCKS VCK 0 {vdd}
VCK  CKIN 0 PULSE(0 {vdd} 3u 1n 1n 7u 10u)
XCK  CKIN 0 0 VCK VCK CLK sky130_fd_sc_hd__inv_1

*---------------------------------------------------------------- macro, code 16
VRNG RANGE 0 {range_v}
VT4 TRIM4 0 {vdd}
VT3 TRIM3 0 0
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0
RSRC SRC VIN 10k
XDUT VDD 0 VIN VOUT CLK IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE pippin_sh
