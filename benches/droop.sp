Pippin-hold droop bench
*------------------------------------------------------------------------------
* droop.sp  hold-node droop, three held levels
*------------------------------------------------------------------------------

VSS   vss 0   0
VDD   vdd vss {vdd}
VPUL  clkn vss PULSE({vdd} 0 1u 1n 1n 3u 10u)
VREF  ref  vss 1.8
VCKS  vck  vss {vdd}

* code 16 and the 1.8 V range on every macro
VT4   t4   vss {vdd}
VT0   t0   vss 0

* The second hold starts near 14 us. Each source moves 0.2 us later, so the
* feedthrough step falls before the window opens at 0.5 us.
.param tmove = 14.2u
.param tramp = 0.1u

* ---------------------------------------------------------------- case 1
* held at 0.15 V, source to 1.45 V
VSIG1 src1 vss PWL(0 0.15 {tmove} 0.15 {tmove+tramp} 1.45)
RSRC1 src1 vin1 10k
XCLK1 clkn vss vss vck vck clk1 sky130_fd_sc_hd__inv_1
IREF1 ref  ib1 1u
XDUT1 vdd vss vin1 out1 clk1 ib1 t4 t0 t0 t0 t0 t0 pippin_sh
XCL1  out1 vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

* ---------------------------------------------------------------- case 2
* held at 0.9 V, source to 0.15 V
VSIG2 src2 vss PWL(0 0.9 {tmove} 0.9 {tmove+tramp} 0.15)
RSRC2 src2 vin2 10k
XCLK2 clkn vss vss vck vck clk2 sky130_fd_sc_hd__inv_1
IREF2 ref  ib2 1u
XDUT2 vdd vss vin2 out2 clk2 ib2 t4 t0 t0 t0 t0 t0 pippin_sh
XCL2  out2 vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

* ---------------------------------------------------------------- case 3
* held at 1.45 V, source to 0.15 V
VSIG3 src3 vss PWL(0 1.45 {tmove} 1.45 {tmove+tramp} 0.15)
RSRC3 src3 vin3 10k
XCLK3 clkn vss vss vck vck clk3 sky130_fd_sc_hd__inv_1
IREF3 ref  ib3 1u
XDUT3 vdd vss vin3 out3 clk3 ib3 t4 t0 t0 t0 t0 t0 pippin_sh
XCL3  out3 vss sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

* Node capacitance for the leakage figure at the corner's MIM density: the
* four 27.1 um hold plates. The buffer's input gates add about 1 pF that is
* left out, so leak_pa reads low by about a seventh.
.param cplate = {sw_cap_mim_ca*(27.1+sw_cap_mim_dw*1e6)**2}
.param cnode  = {4*cplate}

* carries the node capacitance in fF into the control block
RCNODE cnode vss {cnode*1e15}

.option method=gear

.include spice/pippin_buf.spice
.include spice/pippin_sh.spice

* held values move by about 0.5 mV at the default tolerance
.options reltol=1e-4

.control
set hold_nodes = ( xdut1.hold xdut2.hold xdut3.hold )
save v(clk1) v(xdut1.hold) v(xdut2.hold) v(xdut3.hold)
tran 5n 21u

* ---------------------------------------------------------------- window
* A failed measure keeps the old value, so every result starts impossible.
let edge = -1
meas tran edge when v(clk1)=0.9 fall=2
let early = edge + 0.5u
let late  = edge + 5.5u

* held levels, to catch a sampler that never tracked
compose level values 0.15 0.9 1.45

let worst = -1
let valid = 1
let case = 1
while case <= 3
  let first = 1e3
  let last  = -1e3
  set node = $hold_nodes[$&case]
  meas tran first find v($node) at=$&early
  meas tran last  find v($node) at=$&late
  if abs(first - level[case-1]) > 10m
    let valid = 0
  end
  if last < -10
    let valid = 0
  end
  let droop = abs(last - first)
  let droop_uv = droop*1e6
  echo "case $&case held $&first droop_uv $&droop_uv"
  if droop > worst
    let worst = droop
  end
  let case = case + 1
end

if edge < 13u
  let valid = 0
end

* ---------------------------------------------------------------- figures
if valid > 0
  let droop_mv = worst*1e3
  let leak_pa  = worst*@rcnode[resistance]*1e-15/5u*1e12
  echo "droop_mv = $&droop_mv"
  echo "leak_pa = $&leak_pa"
else
  echo "droop: a measure failed or a level was not held, no figure printed"
end
.endc

.end
