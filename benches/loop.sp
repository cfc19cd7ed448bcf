Pippin-hold loop bench
*------------------------------------------------------------------------------
* loop.sp  buffer loop gain and stack headroom in unity gain with 2 pF
*------------------------------------------------------------------------------
* The loop is broken at the inverting input: a 1 GH choke closes it for the
* operating point and a 1 F capacitor injects the test signal.
* The loop closes at the output stage's own node BUF, and the load sits on
* VOUT behind pippin_range, in each range in turn.
* The operating point at each level also gives the source-drain and
* saturation voltages of the top mirror and PMOS cascode on the GP side.

*---------------------------------------------------------------- supplies
VDD  VDD 0 {vdd}
VREF REF 0 1.8
IREF REF IBIAS 1u

*---------------------------------------------------------------- buffer leaves, code 16
XBIAS VDD 0 IBIAS INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N pippin_bias
XINP  VDD 0 VIN INN PDP PDN NDP NDN INP_P INP_N pippin_inp
XSUM  VDD 0 PDP PDN NDP NDN GP GN SUM_N CAS_P CAS_N AB_P AB_N pippin_sum
XTRIM VDD 0 VDD 0 0 0 0 PDP PDN TRIM_N pippin_trim
XOUT  VDD 0 GP GN BUF pippin_out
XRNG  VDD 0 BUF VOUT RANGE pippin_range
XCL   VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
VRNG  RANGE 0 0

*---------------------------------------------------------------- loop break
LBRK BUF INN 1e9
CINJ INN ACIN 1
VAC  ACIN 0 dc 0 ac 1

*---------------------------------------------------------------- input common mode
VIN VIN 0 0.9

.csparam vmid = {vdd / 2}
.csparam vtop = {vdd - 0.15}
.csparam vtop12 = {min(vdd - 0.15, 1.65)}
.csparam vhigh = {vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
echo vcm top_vsd top_vdsat cas_vsd cas_vdsat > headroom.txt
let point = 0
foreach level 0.15 $&vmid $&vtop
  alter VIN dc = $level
  op
  echo $level $&@m.xsum.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]
+ $&@m.xsum.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ $&@m.xsum.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vds]
+ $&@m.xsum.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat] >> headroom.txt
  ac dec 40 10 100meg
  let t = -v(buf) / v(inn)
  let t_re = real(t)
  let t_im = imag(t)
  wrdata loop_{$&point}.txt t_re t_im
  let point = point + 1
end

* 1.2 V range, the divider on BUF and the load behind it
alter VRNG dc = $&vhigh
let point = 0
foreach level 0.15 $&vmid $&vtop12
  alter VIN dc = $level
  op
  ac dec 40 10 100meg
  let t = -v(buf) / v(inn)
  let t_re = real(t)
  let t_im = imag(t)
  wrdata loop12_{$&point}.txt t_re t_im
  let point = point + 1
end
.endc
.end
