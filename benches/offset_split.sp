Pippin-hold offset split
*------------------------------------------------------------------------------
* offset_split.sp  untrimmed offset sigma by device group
*------------------------------------------------------------------------------
* Each device adds gm * dVth to the current at GP, and the input pairs turn a
* differential input into gm_p + gm_n of it, so a group's input-referred
* sigma is sqrt(sum (gm * sigma(Vth))^2) / (gm_p + gm_n) over its devices,
* with gm from the operating point at 0.9 V, 1.8 V, 27 C and code 16 (the
* trim point). sigma(Vth) = A / sqrt(W L) with the kit's threshold matching
* constants (sw_mm_vth0 in its global model parameters):
*   nfet_01v8      3.356 mV um  (summing-stage sinks)
*   nfet_01v8_lvt  5.456 mV um  (N pair)
*   pfet_01v8_lvt  10.89 mV um  (P pair, top mirror)
* The kit also scales the nfet_01v8 figure by width and length terms, about
* 1 % at the sink size, which is left out. Cascodes, class-AB devices, the
* output stage and the trim DAC are not counted.
* Regressing a 40-seed operating-point Monte Carlo on each device's delvto
* gave the gm ratio for the NMOS groups but only 0.8 of it for the top
* mirror, so its share reads high by about that much.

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
VIN   VIN 0 0.9

.control
option numdgt=9
op

*---------------------------------------------------------------- matching constants, V um
let a_n    = 3.356e-3
let a_nlvt = 5.456e-3
let a_plvt = 10.89e-3

*---------------------------------------------------------------- input pairs
let gm_in = 0
let pair_sum = 0
foreach device xmp1 xmp2
  let gm = @m.xinp.{$device}.msky130_fd_pr__pfet_01v8_lvt[gm]
  let area = @m.xinp.{$device}.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xinp.{$device}.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12
  let gm_in = gm_in + gm / 2
  let pair_sum = pair_sum + (gm * a_plvt) ^ 2 / area
end
foreach device xmn1 xmn2
  let gm = @m.xinp.{$device}.msky130_fd_pr__nfet_01v8_lvt[gm]
  let area = @m.xinp.{$device}.msky130_fd_pr__nfet_01v8_lvt[w] * @m.xinp.{$device}.msky130_fd_pr__nfet_01v8_lvt[l] * 1e12
  let gm_in = gm_in + gm / 2
  let pair_sum = pair_sum + (gm * a_nlvt) ^ 2 / area
end

*---------------------------------------------------------------- sinks
* Each group of eight shares a source resistor, which divides the group's
* current error by 1 + gm R. The resistors' own mismatch is not counted.
let sink_sum = 0
foreach side 1 2
  let group_sum = 0
  let group_gm = 0
  let group_id = 0
  foreach unit a b c d e f g h
    let gm = @m.xsum.xmn{$side}{$unit}.msky130_fd_pr__nfet_01v8[gm]
    let area = @m.xsum.xmn{$side}{$unit}.msky130_fd_pr__nfet_01v8[w] * @m.xsum.xmn{$side}{$unit}.msky130_fd_pr__nfet_01v8[l] * 1e12
    let group_sum = group_sum + (gm * a_n) ^ 2 / area
    let group_gm = group_gm + gm
    let group_id = group_id + @m.xsum.xmn{$side}{$unit}.msky130_fd_pr__nfet_01v8[id]
  end
  let degeneration = 1 + group_gm * v(xsum.sn{$side}) / group_id
  let sink_sum = sink_sum + group_sum / degeneration ^ 2
  echo sink_degeneration_{$side} = $&degeneration
end

*---------------------------------------------------------------- top mirror
let top_sum = 0
foreach device xmp1 xmp2
  let gm = @m.xsum.{$device}.msky130_fd_pr__pfet_01v8_lvt[gm]
  let area = @m.xsum.{$device}.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xsum.{$device}.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12
  let top_sum = top_sum + (gm * a_plvt) ^ 2 / area
end

*---------------------------------------------------------------- shares, mV
let pair_mv = sqrt(pair_sum) / gm_in * 1e3
let sink_mv = sqrt(sink_sum) / gm_in * 1e3
let top_mv  = sqrt(top_sum) / gm_in * 1e3
let rss_mv  = sqrt(pair_mv ^ 2 + sink_mv ^ 2 + top_mv ^ 2)
let gm_in_us = gm_in * 1e6
echo gm_in_us = $&gm_in_us
echo pair_sigma_mv = $&pair_mv
echo sink_sigma_mv = $&sink_mv
echo top_sigma_mv = $&top_mv
echo split_rss_mv = $&rss_mv
.endc
.end
