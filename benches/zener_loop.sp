Pippin-hold Zener loop bench
*------------------------------------------------------------------------------
* zener_loop.sp  loop gain of the electronic Zener's regulation
*------------------------------------------------------------------------------
* Runs only on the copy of the input stage that tools/zener_loop.py writes,
* in which a 1 GH choke closes the loop at the shunt gate (ZGB) for the
* operating point and a 1 F capacitor injects the test signal.

*---------------------------------------------------------------- supplies
VDD  VDD 0 {vdd}
VREF REF 0 1.8
IREF REF IB  1u

*---------------------------------------------------------------- stage
XBIAS VDD 0 IB INP_P INP_N 0 VDD 0 VDD 0 0 pippin_bias
XDUT  VDD 0 CM CM PDP PDN NDP NDN INP_P INP_N pippin_inp

* folding nodes of the summing stage
VPDP PDP 0 0.3
VPDN PDN 0 0.3
VNDP NDP 0 {vdd-0.3}
VNDN NDN 0 {vdd-0.3}

VCM CM 0 0.9

.control
set wr_singlescale
let pm_low  = 1000
let ugf_top = 0
let closed  = 0

* the plateau and both of its edges
foreach level 0.45 0.5 0.55 0.6 0.7 0.9 1.1 1.3 1.4 1.5
  alter VCM dc = $level
  ac dec 20 1k 1g
  let t   = -v(xdut.zg) / v(xdut.zgb)
  let mag = abs(t)
  let ph  = 180 / pi * cph(t)
  let gain0 = mag[0]

  * a level whose loop gain stays below one has no margin to judge
  if gain0 > 1
    let fu = -1
    meas ac fu when mag=1 fall=1
    if fu > 0
      let phu = -1000
      meas ac phu find ph at=$&fu
      let pm = 180 + phu - ph[0]
      echo "level $level: dc gain $&gain0, unity at $&fu Hz, margin $&pm deg"
      if pm < pm_low
        let pm_low = pm
      end
      if fu > ugf_top
        let ugf_top = fu
      end
      let closed = closed + 1
    end
  end
end

if closed > 0
  let ugf_mhz = ugf_top / 1e6
  echo "zener_pm_deg = $&pm_low"
  echo "zener_ugf_mhz = $&ugf_mhz"
else
  echo "zener_loop: the loop gain never exceeded one, no figure printed"
end
.endc
.end
