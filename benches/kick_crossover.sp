Pippin-hold crossover kick bench
*------------------------------------------------------------------------------
* kick_crossover.sp  1.8 V range, DAC kick in the pairs' crossover
*------------------------------------------------------------------------------

* Every level of the crossover grid, 0.40 V to 0.64 V in 20 mV, is held for
* two periods, the first with the DAC precharged to the far end of the range
* and the second with it precharged to mid-range. The first period is a
* warm-up at 0.40 V with the DAC at the far end.

.param dac_far = {vdd - 0.15}
.param dac_mid = {vdd / 2}

* 1.8 V range
.param range_v = 0
.include benches/kick_fixture.sp

*---------------------------------------------------------------- source
VSRC SRC 0 PWL(0 0.40
+  30u 0.40  30.001u 0.42   50u 0.42  50.001u 0.44   70u 0.44  70.001u 0.46
+  90u 0.46  90.001u 0.48  110u 0.48 110.001u 0.50  130u 0.50 130.001u 0.52
+ 150u 0.52 150.001u 0.54  170u 0.54 170.001u 0.56  190u 0.56 190.001u 0.58
+ 210u 0.58 210.001u 0.60  230u 0.60 230.001u 0.62  250u 0.62 250.001u 0.64)

*---------------------------------------------------------------- precharge
VPRE PRE 0 PWL(0 {dac_far}
+  20u {dac_far}  20.001u {dac_mid}   30u {dac_mid}  30.001u {dac_far}
+  40u {dac_far}  40.001u {dac_mid}   50u {dac_mid}  50.001u {dac_far}
+  60u {dac_far}  60.001u {dac_mid}   70u {dac_mid}  70.001u {dac_far}
+  80u {dac_far}  80.001u {dac_mid}   90u {dac_mid}  90.001u {dac_far}
+ 100u {dac_far} 100.001u {dac_mid}  110u {dac_mid} 110.001u {dac_far}
+ 120u {dac_far} 120.001u {dac_mid}  130u {dac_mid} 130.001u {dac_far}
+ 140u {dac_far} 140.001u {dac_mid}  150u {dac_mid} 150.001u {dac_far}
+ 160u {dac_far} 160.001u {dac_mid}  170u {dac_mid} 170.001u {dac_far}
+ 180u {dac_far} 180.001u {dac_mid}  190u {dac_mid} 190.001u {dac_far}
+ 200u {dac_far} 200.001u {dac_mid}  210u {dac_mid} 210.001u {dac_far}
+ 220u {dac_far} 220.001u {dac_mid}  230u {dac_mid} 230.001u {dac_far}
+ 240u {dac_far} 240.001u {dac_mid}  250u {dac_mid} 250.001u {dac_far}
+ 260u {dac_far} 260.001u {dac_mid})

* held values move by about 0.5 mV at the default tolerance
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(clk) v(src) v(vout) v(dac) v(vdd)
tran 10n 270u 0 50n
let clk = v(clk)
let vsrc = v(src)
let vout = v(vout)
let vdac = v(dac)
let vdd = v(vdd)
wrdata held.txt clk vsrc vout vdac vdd
.endc
.end
