pippin_sampler hold droop with the source at the far end of the range
*------------------------------------------------------------------------------
* droop.sp  hold-node droop, three held levels
*------------------------------------------------------------------------------

* The second hold starts at the CLK falling edge near 14 us. Each source moves
* to the far end of the range 0.2 us later, so the 0.5 us to 5.5 us window
* sees leakage and not the feedthrough step.

.param tmove = 14.2u
.param tramp = 0.1u

VSS   vss 0   0
VDD   vdd vss {vdd}
VPUL  clkn vss PULSE({vdd} 0 1u 1n 1n 3u 10u)

* ---------------------------------------------------------------- case 1
* held at 0.15 V, source to 1.45 V
VSIG1 src1 vss PWL(0 0.15 {tmove} 0.15 {tmove+tramp} 1.45)
RSRC1 src1 vin1 10k
XCLK1 clkn vss vss vdd vdd clk1 sky130_fd_sc_hd__inv_1
XDUT1 vdd vss clk1 vin1 hold1 pippin_sampler
XCL1  hold1 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* ---------------------------------------------------------------- case 2
* held at 0.9 V, source to 0.15 V
VSIG2 src2 vss PWL(0 0.9 {tmove} 0.9 {tmove+tramp} 0.15)
RSRC2 src2 vin2 10k
XCLK2 clkn vss vss vdd vdd clk2 sky130_fd_sc_hd__inv_1
XDUT2 vdd vss clk2 vin2 hold2 pippin_sampler
XCL2  hold2 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* ---------------------------------------------------------------- case 3
* held at 1.45 V, source to 0.15 V
VSIG3 src3 vss PWL(0 1.45 {tmove} 1.45 {tmove+tramp} 0.15)
RSRC3 src3 vin3 10k
XCLK3 clkn vss vss vdd vdd clk3 sky130_fd_sc_hd__inv_1
XDUT3 vdd vss clk3 vin3 hold3 pippin_sampler
XCL3  hold3 vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* Node capacitance for the leakage figure: four 16.8 um hold plates and the
* 22.4 um stand-in, at the capacitance of the corner.
.param cplate = {sw_cap_mim_ca*(16.8+sw_cap_mim_dw*1e6)**2}
.param cload  = {sw_cap_mim_ca*(22.4+sw_cap_mim_dw*1e6)**2}
.param cnode  = {4*cplate+cload}

* carries the node capacitance in fF into the control block
RCNODE cnode vss {cnode*1e15}

.option method=gear

.control
save v(clk1) v(hold1) v(hold2) v(hold3)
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
  meas tran first find v(hold$&case) at=$&early
  meas tran last  find v(hold$&case) at=$&late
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
