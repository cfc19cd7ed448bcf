*------------------------------------------------------------------------------
* function_run.sp  staircase, fixture and run of the function benches
*------------------------------------------------------------------------------

.param lo = 0.15
.param rise = {(vdd - 0.3) / 5}

*---------------------------------------------------------------- source, one level a period
VSRC SRC 0 PWL(0 {lo} 20u {lo} 20.001u {lo+rise}
+ 30u {lo+rise} 30.001u {lo+2*rise} 40u {lo+2*rise} 40.001u {lo+3*rise}
+ 50u {lo+3*rise} 50.001u {lo+4*rise} 60u {lo+4*rise} 60.001u {lo+5*rise})

* 1.8 V range
.param range_v = 0
.include benches/macro_fixture.sp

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
