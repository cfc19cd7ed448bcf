Pippin-hold 1.2 V range settle bench
*------------------------------------------------------------------------------
* range12_settle.sp  1.2 V range, full-scale steps, then repeats
*------------------------------------------------------------------------------

* Periods: warm-up at 0.15 V, step to 1.45 V, repeat, step to 0.15 V, repeat.

*---------------------------------------------------------------- source
VSRC SRC 0 PWL(0 0.15 10u 0.15 10.001u 1.45 30u 1.45 30.001u 0.15)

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
tran 10n 50u 0 50n
let clk = v(clk)
let vsrc = v(src)
let vout = v(vout)
wrdata held.txt clk vsrc vout
.endc
.end
