Pippin-hold noise bench
*------------------------------------------------------------------------------
* noise.sp  buffer output noise in unity gain with 2 pF
*------------------------------------------------------------------------------

*---------------------------------------------------------------- supplies
VDD  VDD 0 {vdd}
VREF REF 0 1.8
IREF REF IBIAS 1u

*---------------------------------------------------------------- buffer leaves in unity gain, code 16
XBIAS VDD 0 IBIAS INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N pippin_bias
XINP  VDD 0 VIN VOUT PDP PDN NDP NDN INP_P INP_N pippin_inp
XSUM  VDD 0 PDP PDN NDP NDN GP GN SUM_N CAS_P CAS_N AB_P AB_N pippin_sum
XTRIM VDD 0 VDD 0 0 0 0 PDP PDN TRIM_N pippin_trim
XOUT  VDD 0 GP GN VOUT pippin_out
XCL   VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

*---------------------------------------------------------------- input at mid supply
VIN VIN 0 dc {vdd / 2} ac 1

.control
option numdgt=9
noise v(vout) vin dec 20 100 100meg 1
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
