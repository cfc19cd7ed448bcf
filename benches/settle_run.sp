*------------------------------------------------------------------------------
* settle_run.sp  full-scale steps, fixture and run of the settle benches
*------------------------------------------------------------------------------

* Periods: warm-up at 0.15 V, step to 1.45 V, repeat, step to 0.15 V, repeat.

*---------------------------------------------------------------- source
VSRC SRC 0 PWL(0 0.15 10u 0.15 10.001u 1.45 30u 1.45 30.001u 0.15)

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
tran 10n 50u 0 50n
let clk = v(clk)
let vsrc = v(src)
let vout = v(vout)
wrdata held.txt clk vsrc vout
.endc
