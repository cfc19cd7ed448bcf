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

.control
tran 2n 62u

* 1.8 V devices, drain gate source
set drain  = ( xdut.ckb xdut.ckb xdut.ck  xdut.ck  xdut.bot xdut.top xdut.n   xdut.z   xdut.n   xdut.z   xdut.z   xdut.g   xdut.bot hold      )
set gate   = ( clk      clk      xdut.ckb xdut.ckb xdut.ckb xdut.g   xdut.ckb xdut.ck  xdut.ckb xdut.ck  xdut.g   xdut.z   xdut.g   xdut.g    )
set source = ( vss      vdd      vss      vdd      vss      vdd      vss      vdd      vdd      xdut.bot xdut.bot xdut.top vin      vin       )
let count = 14

let stress = 0
let i = 1
while i <= count
  set d = $drain[$&i]
  set g = $gate[$&i]
  set s = $source[$&i]
  let gs = vecmax(abs(v($g) - v($s)))
  let gd = vecmax(abs(v($g) - v($d)))
  let ds = vecmax(abs(v($d) - v($s)))
  let worst = max(max(gs, gd), ds)
  if worst > stress
    let stress = worst
  end
  let i = i + 1
end

* thick-oxide gate cascode
let gs = vecmax(abs(v(vdd) - v(xdut.n)))
let gd = vecmax(abs(v(vdd) - v(xdut.g)))
let ds = vecmax(abs(v(xdut.g) - v(xdut.n)))
let thick = max(max(gs, gd), ds)

let boost = vecmax(v(xdut.g))

echo "stress_max_v = $&stress"
echo "stress_thick_max_v = $&thick"
echo "boost_v = $&boost"
.endc

.end
