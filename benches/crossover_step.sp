Pippin-hold crossover step bench
*------------------------------------------------------------------------------
* crossover_step.sp  steps into the pairs' crossover, held before the track
*------------------------------------------------------------------------------

* Every level of the crossover grid, 0.40 V to 0.64 V in 20 mV, takes five
* periods: 0.15 V, the level stepped from there, the level again (the
* reference), 0.30 V, the level stepped from there. Each step lands 4 us
* into a hold, so the whole track that follows it sees the new level. The
* first period is a warm-up at 0.15 V.

*---------------------------------------------------------------- source
VSRC SRC 0 PWL(0 0.15
+  17u 0.15  17.001u 0.40  37u 0.40  37.001u 0.30  47u 0.30  47.001u 0.40
+  57u 0.40  57.001u 0.15  67u 0.15  67.001u 0.42  87u 0.42  87.001u 0.30  97u 0.30  97.001u 0.42
+ 107u 0.42 107.001u 0.15 117u 0.15 117.001u 0.44 137u 0.44 137.001u 0.30 147u 0.30 147.001u 0.44
+ 157u 0.44 157.001u 0.15 167u 0.15 167.001u 0.46 187u 0.46 187.001u 0.30 197u 0.30 197.001u 0.46
+ 207u 0.46 207.001u 0.15 217u 0.15 217.001u 0.48 237u 0.48 237.001u 0.30 247u 0.30 247.001u 0.48
+ 257u 0.48 257.001u 0.15 267u 0.15 267.001u 0.50 287u 0.50 287.001u 0.30 297u 0.30 297.001u 0.50
+ 307u 0.50 307.001u 0.15 317u 0.15 317.001u 0.52 337u 0.52 337.001u 0.30 347u 0.30 347.001u 0.52
+ 357u 0.52 357.001u 0.15 367u 0.15 367.001u 0.54 387u 0.54 387.001u 0.30 397u 0.30 397.001u 0.54
+ 407u 0.54 407.001u 0.15 417u 0.15 417.001u 0.56 437u 0.56 437.001u 0.30 447u 0.30 447.001u 0.56
+ 457u 0.56 457.001u 0.15 467u 0.15 467.001u 0.58 487u 0.58 487.001u 0.30 497u 0.30 497.001u 0.58
+ 507u 0.58 507.001u 0.15 517u 0.15 517.001u 0.60 537u 0.60 537.001u 0.30 547u 0.30 547.001u 0.60
+ 557u 0.60 557.001u 0.15 567u 0.15 567.001u 0.62 587u 0.62 587.001u 0.30 597u 0.30 597.001u 0.62
+ 607u 0.62 607.001u 0.15 617u 0.15 617.001u 0.64 637u 0.64 637.001u 0.30 647u 0.30 647.001u 0.64)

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
tran 10n 660u 0 50n
let clk = v(clk)
let vsrc = v(src)
let vout = v(vout)
wrdata held.txt clk vsrc vout
.endc
.end
