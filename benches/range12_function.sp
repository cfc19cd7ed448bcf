Pippin-hold 1.2 V range function bench
*------------------------------------------------------------------------------
* range12_function.sp  1.2 V range, staircase of six held levels
*------------------------------------------------------------------------------

* The input range ends at VDD - 0.15 V or 1.65 V, whichever is lower.
.param lo   = 0.15
.param top  = {min(vdd - 0.15, 1.65)}
.param rise = {(top - lo) / 5}

*---------------------------------------------------------------- source, one level a period
VSRC SRC 0 PWL(0 {lo} 20u {lo} 20.001u {lo+rise}
+ 30u {lo+rise} 30.001u {lo+2*rise} 40u {lo+2*rise} 40.001u {lo+3*rise}
+ 50u {lo+3*rise} 50.001u {lo+4*rise} 60u {lo+4*rise} 60.001u {lo+5*rise})

* 1.2 V range
.param range_v = {vdd}
.include benches/macro_fixture.sp
.include benches/macro_levels.sp

* held values move by about 0.5 mV at the default tolerance
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(src) v(vout)
tran 10n 70u 0 50n
let clk = v(clk)
let vsrc = v(src)
let vout = v(vout)
wrdata held.txt clk vsrc vout
.endc
.end
