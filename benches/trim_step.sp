Pippin-hold trim DAC step
*------------------------------------------------------------------------------
* trim_step.sp  trim DAC step and MSB carry, block alone
*------------------------------------------------------------------------------

* supply and trim line, a quarter of a 0.25 uA bias unit
VDD   VDD 0 {vdd}
VREF  REF 0 {vdd}
ITRIM REF TRIM_N 62.5n

* folding nodes of the summing stage
VTRA TRA 0 0.29
VTRB TRB 0 0.29

* code, offset binary
VB4 TRIM4 0 0
VB3 TRIM3 0 0
VB2 TRIM2 0 0
VB1 TRIM1 0 0
VB0 TRIM0 0 0

XDUT VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRA TRB TRIM_N pippin_trim

.csparam vhigh = {vdd}

.control
option numdgt=9
save i(vtra)

* codes 0, 15, 16 and 31, current sunk from TRA
op
let sunk_0 = -i(vtra)
alter VB3 dc = $&vhigh
alter VB2 dc = $&vhigh
alter VB1 dc = $&vhigh
alter VB0 dc = $&vhigh
op
let sunk_15 = -i(vtra)
alter VB4 dc = $&vhigh
alter VB3 dc = 0
alter VB2 dc = 0
alter VB1 dc = 0
alter VB0 dc = 0
op
let sunk_16 = -i(vtra)
alter VB3 dc = $&vhigh
alter VB2 dc = $&vhigh
alter VB1 dc = $&vhigh
alter VB0 dc = $&vhigh
op
let sunk_31 = -i(vtra)

* figures
* Every code is read from its own plot by name, so an operating point that
* fails leaves a plot missing and stops the run instead of reusing a value.
let step_na = (op4.sunk_31 - op1.sunk_0) * 1e9 / 31
let carry_steps = (op3.sunk_16 - op2.sunk_15) * 1e9 / step_na
echo "step_na = $&step_na"
echo "carry_steps = $&carry_steps"
.endc
.end
