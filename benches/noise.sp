Pippin-hold noise bench
*------------------------------------------------------------------------------
* noise.sp  buffer output noise in unity gain with 2 pF, both ranges
*------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the noise of a held sample is
* estimated from .noise at a fixed input, at 0.15 V, VDD / 2 and the top of
* each range. The loop closes at BUF and the load sits on VOUT behind
* pippin_range, as in the macro. The kit's res_high_po makes thermal noise
* in .noise, so the figures include the divider's, which in the 1.8 V range
* is also the output filter.

*---------------------------------------------------------------- supplies
VDD  VDD 0 {vdd}
VREF REF 0 1.8
IREF REF IBIAS 1u

*---------------------------------------------------------------- buffer leaves in unity gain, code 16
XBIAS VDD 0 IBIAS INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N pippin_bias
XINP  VDD 0 VIN BUF PDP PDN NDP NDN INP_P INP_N pippin_inp
XSUM  VDD 0 PDP PDN NDP NDN GP GN SUM_N CAS_P CAS_N AB_P AB_N pippin_sum
XTRIM VDD 0 VDD 0 0 0 0 PDP PDN TRIM_N pippin_trim
XOUT  VDD 0 GP GN BUF pippin_out
XRNG  VDD 0 BUF VOUT RANGE pippin_range
XCL   VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
VRNG  RANGE 0 0

*---------------------------------------------------------------- input
VIN VIN 0 dc {vdd / 2} ac 1

.csparam vmid = {vdd / 2}
.csparam vtop = {vdd - 0.15}
.csparam vtop12 = {min(vdd - 0.15, 1.65)}
.csparam vhigh = {vdd}

.control
option numdgt=9

* 1.8 V range
alter VIN dc = 0.15
noise v(vout) vin dec 20 100 100meg 1
let noise_low_uv = onoise_total * 1e6
echo "noise_low_uv = $&noise_low_uv"
alter VIN dc = $&vmid
noise v(vout) vin dec 20 100 100meg 1
let noise_mid_uv = onoise_total * 1e6
echo "noise_mid_uv = $&noise_mid_uv"
alter VIN dc = $&vtop
noise v(vout) vin dec 20 100 100meg 1
let noise_high_uv = onoise_total * 1e6
echo "noise_high_uv = $&noise_high_uv"

* 1.2 V range
alter VRNG dc = $&vhigh
alter VIN dc = 0.15
noise v(vout) vin dec 20 100 100meg 1
let range12_noise_low_uv = onoise_total * 1e6
echo "range12_noise_low_uv = $&range12_noise_low_uv"
alter VIN dc = $&vmid
noise v(vout) vin dec 20 100 100meg 1
let range12_noise_mid_uv = onoise_total * 1e6
echo "range12_noise_mid_uv = $&range12_noise_mid_uv"
alter VIN dc = $&vtop12
noise v(vout) vin dec 20 100 100meg 1
let range12_noise_high_uv = onoise_total * 1e6
echo "range12_noise_high_uv = $&range12_noise_high_uv"
.endc
.end
