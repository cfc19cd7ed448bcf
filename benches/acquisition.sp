Pippin-hold acquisition bench
*------------------------------------------------------------------------------
* acquisition.sp  full-scale steps at shrinking leads before hold
*------------------------------------------------------------------------------

* Periods: warm-up and two at 0.15 V (the second the reference), step up at
* track start, two at VDD - 0.15 V (the second the reference), step down at
* track start, then a step up and a step down at each shorter lead, 0.25 us
* apart from 2.75 us to 0.25 us before the falling edge.

.param lo = 0.15
.param hi = {vdd - 0.15}

*---------------------------------------------------------------- source
VSRC SRC 0 PWL(0 {lo} 30u {lo} 30.001u {hi} 60u {hi} 60.001u {lo}
+ 70.25u {lo} 70.251u {hi} 80.25u {hi} 80.251u {lo}
+ 90.5u {lo} 90.501u {hi} 100.5u {hi} 100.501u {lo}
+ 110.75u {lo} 110.751u {hi} 120.75u {hi} 120.751u {lo}
+ 131u {lo} 131.001u {hi} 141u {hi} 141.001u {lo}
+ 151.25u {lo} 151.251u {hi} 161.25u {hi} 161.251u {lo}
+ 171.5u {lo} 171.501u {hi} 181.5u {hi} 181.501u {lo}
+ 191.75u {lo} 191.751u {hi} 201.75u {hi} 201.751u {lo}
+ 212u {lo} 212.001u {hi} 222u {hi} 222.001u {lo}
+ 232.25u {lo} 232.251u {hi} 242.25u {hi} 242.251u {lo}
+ 252.5u {lo} 252.501u {hi} 262.5u {hi} 262.501u {lo}
+ 272.75u {lo} 272.751u {hi} 282.75u {hi} 282.751u {lo})

* 1.8 V range
.param range_v = 0
.include benches/macro_fixture.sp
.include benches/macro_levels.sp

* held values move by about 0.5 mV at the default tolerance
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(src) v(vout)
tran 10n 287u 0 50n
let clk = v(clk)
let vsrc = v(src)
let vout = v(vout)
wrdata held.txt clk vsrc vout
.endc
.end
