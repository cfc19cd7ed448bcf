Pippin-hold 1.2 V range current bench
*------------------------------------------------------------------------------
* range12_current.sp  1.2 V range, macro supply current in steady state
*------------------------------------------------------------------------------

*---------------------------------------------------------------- source
VSRC SRC 0 0.9

* 1.2 V range
.param range_v = {vdd}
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
