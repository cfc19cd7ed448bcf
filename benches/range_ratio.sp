Pippin-hold range divider bench
*------------------------------------------------------------------------------
* range_ratio.sp  divider gain and output filter of pippin_range
*------------------------------------------------------------------------------
* BUF is swept over the input range with RANGE high and VOUT open, as it is
* between conversions. The gain is taken from the two ends, so the gate's
* leakage at 85 C shows as an offset and not as gain. With RANGE low the
* held error is BUF less VOUT at the ends and the middle of the range, and
* the filter's resistance is the impedance at VOUT at 1 kHz.

*---------------------------------------------------------------- supplies
VDD  VDD   0 {vdd}
VRNG RANGE 0 {vdd}

*---------------------------------------------------------------- range select
VBUF  BUF  0 0.9
XDUT  VDD  0 BUF VOUT RANGE pippin_range
ITEST 0    VOUT dc 0 ac 1

.csparam vtop = {vdd - 0.15}
.csparam vhalf = {vdd / 2}

.control
option numdgt=9

* 1.2 V range
dc VBUF 0.15 $&vtop 0.05
let last = length(v(buf)) - 1
let gain = (v(vout)[last] - v(vout)[0]) / (v(buf)[last] - v(buf)[0])
let divider_gain_err_pct = (gain * 1.5 - 1) * 100
let ratio_mid = v(vout)[7] / v(buf)[7]
echo "divider_gain = $&gain"
echo "divider_gain_err_pct = $&divider_gain_err_pct"
echo "divider_mid_ratio = $&ratio_mid"

* 1.8 V range, three levels
alter VRNG dc = 0
let span = ($&vtop - 0.15) / 2
dc VBUF 0.15 $&vtop $&span
let leak = abs(v(buf) - v(vout))
let filter_leak_mv = vecmax(leak) * 1e3
echo "filter_leak_mv = $&filter_leak_mv"

alter VBUF dc = $&vhalf
ac lin 1 1k 1k
let filter_kohm = real(v(vout)) / 1e3
echo "filter_kohm = $&filter_kohm"
.endc
.end
