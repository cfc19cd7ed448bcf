pippin_sampler overstress through supply ramp and clocking
*------------------------------------------------------------------------------
* sampler_stress.sp  sampler terminal voltages against oxide rating
*------------------------------------------------------------------------------

* supply ramp, input near the top of its range
VSS   vss 0   0
VDD   vdd vss PWL(0 0 10u {vdd})
VSIG  src vss PWL(0 0 10u {vdd-0.15})
RSRC  src vin 10k

* clock through a kit inverter, CLK high for 3 us
VPUL  clkn vss PULSE({vdd} 0 2u 1n 1n 3u 10u)
XCLK  clkn vss vss vdd vdd clk sky130_fd_sc_hd__inv_1

XDUT  vdd vss clk vin hold pippin_sampler

* buffer input stand-in
XCL   hold vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* Trapezoidal integration rings by a few mV after each clock edge, which would
* read as overstress at 1.98 V, so the deck uses gear.
.option method=gear

.control
save v(vss) v(vdd) v(vin) v(hold) v(clk) v(xdut.ckb) v(xdut.ck) v(xdut.ckd) v(xdut.gate) v(xdut.bottom) v(xdut.top) v(xdut.charge) v(xdut.link)
tran 2n 62u

* ---------------------------------------------------------------- devices
* Drain, gate and source nets, one column a device. Every MOS of
* pippin_sampler must appear here.
set thin_name   = ( min         msw         )
set thin_drain  = ( xdut.bottom hold        )
set thin_gate   = ( xdut.gate   xdut.gate   )
set thin_source = ( vin         vin         )
let thin_count  = 2

set thick_name   = ( mi1n     mi1p     mi2n     mi2p     mi3n     mi3p     mge       mgl       mbot        mhof        mchg        mzp       mzn         mzk         mtg       mth         )
set thick_drain  = ( xdut.ckb xdut.ckb xdut.ck  xdut.ck  xdut.ckd xdut.ckd xdut.gate xdut.gate xdut.bottom xdut.charge xdut.top    xdut.link xdut.link   xdut.link   xdut.gate xdut.charge )
set thick_gate   = ( clk      clk      xdut.ckb xdut.ckb xdut.ck  xdut.ck  xdut.ckb  xdut.ckd  xdut.ckd    xdut.ckd    xdut.charge xdut.gate xdut.gate   xdut.ck     xdut.link xdut.link   )
set thick_source = ( vss      vdd      vss      vdd      vss      vdd      vss       vss       vss         vss         vdd         xdut.top  xdut.bottom xdut.bottom xdut.top  xdut.top    )
let thick_count  = 16

* ---------------------------------------------------------------- 1.8 V oxide
let stress = -1
let i = 1
while i <= thin_count
  set d = $thin_drain[$&i]
  set g = $thin_gate[$&i]
  set s = $thin_source[$&i]
  let worst = max(max(vecmax(abs(v($g) - v($s))), vecmax(abs(v($g) - v($d)))), vecmax(abs(v($d) - v($s))))
  if worst > stress
    let stress = worst
    set stress_device = $thin_name[$&i]
  end
  let i = i + 1
end

* ---------------------------------------------------------------- thick oxide
let thick = -1
let i = 1
while i <= thick_count
  set d = $thick_drain[$&i]
  set g = $thick_gate[$&i]
  set s = $thick_source[$&i]
  let worst = max(max(vecmax(abs(v($g) - v($s))), vecmax(abs(v($g) - v($d)))), vecmax(abs(v($d) - v($s))))
  if worst > thick
    let thick = worst
    set thick_device = $thick_name[$&i]
  end
  let i = i + 1
end

let boost = vecmax(v(xdut.gate))

* ---------------------------------------------------------------- figures
* A sampler that never boosts would pass the stress rows idly, so the figures
* are printed only when the gate reached the input plus half the supply.
let supply = vecmax(v(vdd))
if boost > supply - 0.15 + 0.5*supply
  echo "worst 1.8 V device $stress_device, worst thick-oxide device $thick_device"
  echo "stress_max_v = $&stress"
  echo "stress_thick_max_v = $&thick"
  echo "boost_v = $&boost"
else
  echo "sampler_stress: gate never boosted ($&boost V), no figure printed"
end
.endc

.end
