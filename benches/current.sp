Pippin-hold current bench
*------------------------------------------------------------------------------
* current.sp  macro supply current in steady state
*------------------------------------------------------------------------------

*---------------------------------------------------------------- source
VSRC SRC 0 0.9

* 1.8 V range
.param range_v = 0
.include benches/macro_fixture.sp
.include benches/macro_levels.sp

.control
option numdgt=9
save i(vdd)
tran 10n 30u 0 50n
meas tran idd_avg avg i(vdd) from=10u to=30u
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
