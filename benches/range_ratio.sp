Pippin-hold range divider bench
*------------------------------------------------------------------------------
* range_ratio.sp  divider gain of pippin_range in the 1.2 V range
*------------------------------------------------------------------------------
* BUF is swept over the input range with RANGE high and VOUT open, as it is
* between conversions. The gain is taken from the two ends, so the gate's
* leakage at 85 C shows as an offset and not as gain.

*---------------------------------------------------------------- supplies
VDD  VDD   0 {vdd}
VRNG RANGE 0 {vdd}

*---------------------------------------------------------------- range select
VBUF BUF 0 0.9
XDUT VDD 0 BUF VOUT RANGE pippin_range

.csparam vtop = {vdd - 0.15}

.control
option numdgt=9
dc VBUF 0.15 $&vtop 0.05
let last = length(v(buf)) - 1
let gain = (v(vout)[last] - v(vout)[0]) / (v(buf)[last] - v(buf)[0])
let divider_gain_err_pct = (gain * 1.5 - 1) * 100
let ratio_mid = v(vout)[7] / v(buf)[7]
echo "divider_gain = $&gain"
echo "divider_gain_err_pct = $&divider_gain_err_pct"
echo "divider_mid_ratio = $&ratio_mid"
.endc
.end
