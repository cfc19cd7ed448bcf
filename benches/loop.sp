Pippin-hold loop bench
*------------------------------------------------------------------------------
* loop.sp  buffer loop gain and stack headroom in unity gain with 2 pF
*------------------------------------------------------------------------------
* The loop is broken at the inverting pair's gates, which BUF still drives,
* and read by voltage and by current injection (Middlebrook). HOLD floats on
* the sampler's capacitors with the clock in hold, as in use, because the
* pairs' gates couple it to the moving tails. A 1 GH choke sets only its
* operating point.
* The loop closes at the output stage's own node BUF, and the load sits on
* VOUT behind pippin_range, in each range in turn.
* The operating point at each level also gives the source-drain and
* saturation voltages of the top mirror and PMOS cascode on the GP side, and
* with the code at 0 and 31 those of one NMOS sink unit on each folding node,
* because the trim DAC's current lands on PDP and PDN.
* The drawn summing stage is extracted with its devices renumbered, so each
* of those devices has a replica in the bench, of its own size, whose
* terminals are set to the voltages that the operating point gives the
* drawn device. A second operating point then reads the replica.

*---------------------------------------------------------------- supplies
VDD  VDD 0 {vdd}
VREF REF 0 1.8
IREF REF IBIAS 1u

*---------------------------------------------------------------- buffer leaves
XBIAS VDD 0 IBIAS INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N pippin_bias
* sampler in hold, CLK low
XSAMP VDD 0 0 VIN HOLD pippin_sampler
XINP  VDD 0 HOLD INN PDP PDN NDP NDN INP_P INP_N pippin_inp
XSUM  VDD 0 PDP PDN NDP NDN GP GN SUM_N CAS_P CAS_N AB_P AB_N pippin_sum
XTRIM VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PDP PDN TRIM_N pippin_trim
XOUT  VDD 0 GP GN BUF pippin_out
XRNG  VDD 0 BUF VOUT RANGE pippin_range
XCL   VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
VRNG  RANGE 0 0

*---------------------------------------------------------------- trim code 16
VT4 TRIM4 0 {vdd}
VT3 TRIM3 0 0
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0

*---------------------------------------------------------------- loop break
* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(brk) / v(inn) from the
* voltage run and Ti = i(vmbuf) / -i(vinj) from the current run
VMBUF BRK BUF 0
VINJ  INN BRK dc 0 ac 0
IINJ  0   BRK dc 0 ac 0

*---------------------------------------------------------------- input level
VIN  VIN 0 0.9
LHLD VIN HOLD 1e9

*---------------------------------------------------------------- stack replicas
VRKG RKG 0 0
VRK1D RK1D 0 0
VRK1S RK1S 0 0
VRK2D RK2D 0 0
VRK2S RK2S 0 0
XRK1 RK1D RKG RK1S 0 sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRK2 RK2D RKG RK2S 0 sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
VRTG RTG 0 0
VRTD RTD 0 0
XRTOP RTD RTG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=17 L=8.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
VRCG RCG 0 0
VRCD RCD 0 0
VRCS RCS 0 0
XRCAS RCD RCG RCS VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

.csparam vmid = {vdd / 2}
.csparam vtop = {vdd - 0.15}
.csparam vtop12 = {min(vdd - 0.15, 1.65)}
.csparam vhigh = {vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
echo vcm top_vsd top_vdsat cas_vsd cas_vdsat
+ pdn_vds_c0 pdn_vdsat_c0 pdp_vds_c0 pdp_vdsat_c0
+ pdn_vds_c31 pdn_vdsat_c31 pdp_vds_c31 pdp_vdsat_c31 > headroom.txt
let point = 0
foreach level 0.15 $&vmid $&vtop
  alter VIN dc = $level

  * sinks at codes 0 and 31, every bit low and then every bit high
  set sinks = ""
  foreach bits 0 $&vhigh
    alter VT4 dc = $bits
    alter VT3 dc = $bits
    alter VT2 dc = $bits
    alter VT1 dc = $bits
    alter VT0 dc = $bits
    op
    let rk_g = v(sum_n)
    let rk1_d = v(pdn)
    let rk1_s = v(xsum.sn1)
    let rk2_d = v(pdp)
    let rk2_s = v(xsum.sn2)
    alter VRKG dc = $&rk_g
    alter VRK1D dc = $&rk1_d
    alter VRK1S dc = $&rk1_s
    alter VRK2D dc = $&rk2_d
    alter VRK2S dc = $&rk2_s
    op
    set sinks = "$sinks $&@m.xrk1.msky130_fd_pr__nfet_01v8[vds] $&@m.xrk1.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xrk2.msky130_fd_pr__nfet_01v8[vds] $&@m.xrk2.msky130_fd_pr__nfet_01v8[vdsat]"
  end
  alter VT4 dc = $&vhigh
  alter VT3 dc = 0
  alter VT2 dc = 0
  alter VT1 dc = 0
  alter VT0 dc = 0

  * stack and loop at code 16
  op
  let rt_g = v(xsum.x)
  let rt_d = v(ndp)
  let rc_g = v(cas_p)
  let rc_d = v(gp)
  alter VRTG dc = $&rt_g
  alter VRTD dc = $&rt_d
  alter VRCG dc = $&rc_g
  alter VRCD dc = $&rc_d
  alter VRCS dc = $&rt_d
  op
  echo $level $&@m.xrtop.msky130_fd_pr__pfet_01v8_lvt[vds]
+ $&@m.xrtop.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ $&@m.xrcas.msky130_fd_pr__pfet_01v8_lvt[vds]
+ $&@m.xrcas.msky130_fd_pr__pfet_01v8_lvt[vdsat] $sinks >> headroom.txt
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10 100meg
  let tv = -v(brk) / v(inn)
  set vplot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10 100meg
  let ti = i(vmbuf) / (-i(vinj))
  let tv = {$vplot}.tv
  let tv_re = real(tv)
  let tv_im = imag(tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop_{$&point}.txt tv_re tv_im ti_re ti_im
  let point = point + 1
end

* Through the pairs' crossover, which lies from 0.43 V to 0.57 V over the
* corners. There the Zener's own loop moves the tails, and at ss_cold the
* margin was lowest there.
foreach level 0.4 0.42 0.44 0.46 0.48 0.5 0.52 0.54 0.56 0.58 0.6 0.62 0.64
  alter VIN dc = $level
  op
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10 100meg
  let tv = -v(brk) / v(inn)
  set vplot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10 100meg
  let ti = i(vmbuf) / (-i(vinj))
  let tv = {$vplot}.tv
  let tv_re = real(tv)
  let tv_im = imag(tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata cross_{$level}.txt tv_re tv_im ti_re ti_im
end

* 1.2 V range, the divider on BUF and the load behind it
alter VRNG dc = $&vhigh
let point = 0
foreach level 0.15 $&vmid $&vtop12
  alter VIN dc = $level
  op
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10 100meg
  let tv = -v(brk) / v(inn)
  set vplot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10 100meg
  let ti = i(vmbuf) / (-i(vinj))
  let tv = {$vplot}.tv
  let tv_re = real(tv)
  let tv_im = imag(tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop12_{$&point}.txt tv_re tv_im ti_re ti_im
  let point = point + 1
end
foreach level 0.4 0.42 0.44 0.46 0.48 0.5 0.52 0.54 0.56 0.58 0.6 0.62 0.64
  alter VIN dc = $level
  op
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10 100meg
  let tv = -v(brk) / v(inn)
  set vplot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10 100meg
  let ti = i(vmbuf) / (-i(vinj))
  let tv = {$vplot}.tv
  let tv_re = real(tv)
  let tv_im = imag(tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata cross12_{$level}.txt tv_re tv_im ti_re ti_im
end
.endc
.end
