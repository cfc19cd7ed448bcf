Pippin-hold kick bench
*------------------------------------------------------------------------------
* kick.sp  1.8 V range, DAC kick at the falling edge
*------------------------------------------------------------------------------

* The switched 2 pF of the fixture stands for the converter's capacitive DAC,
* joined at the start of hold still charged from its previous conversion.

.param lo     = 0.15
.param hi     = {vdd - 0.15}
.param dac_lo = {lo}
.param dac_hi = {hi}

* 1.8 V range
.param range_v = 0
.include benches/kick_fixture.sp

*---------------------------------------------------------------- source
* Periods: warm-up low, hi kicked from dac_lo, lo kicked from dac_hi.
VSRC SRC 0 PWL(0 {lo} 10u {lo} 10.001u {hi} 20u {hi} 20.001u {lo})
VPRE PRE 0 PWL(0 {dac_hi} 10u {dac_hi} 10.001u {dac_lo} 20u {dac_lo} 20.001u {dac_hi})

* held values move by about 0.5 mV at the default tolerance
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(src) v(vout) v(dac)
tran 10n 30u 0 50n
let clk = v(clk)
let vsrc = v(src)
let vout = v(vout)
let vdac = v(dac)
wrdata held.txt clk vsrc vout vdac
.endc
.end
