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
