Pippin-hold summing-stage headroom bench
*------------------------------------------------------------------------------
* sum_headroom.sp  sink headroom at the folding nodes
*------------------------------------------------------------------------------
* The drawn stage is extracted with its devices renumbered, so a replica of
* one sink unit in the bench, its terminals set to the voltages that the
* operating point gives each folding node's sink, supplies the saturation
* voltage. The margin is judged as the macro's loop bench judges it.

*---------------------------------------------------------------- supply
VDD VDD 0 {vdd}

*---------------------------------------------------------------- stage
XDUT VDD 0 PDP PDN NDP NDN GP GN SUM_N CAS_P CAS_N AB_P AB_N pippin_sum

*---------------------------------------------------------------- input stage
* plateau drain currents, I_T of 2 uA shared three ways
IPDP VDD PDP 0.667u
IPDN VDD PDN 0.667u
INDP NDP 0   0.667u
INDN NDN 0   0.667u

*---------------------------------------------------------------- bias lines
ISUMN VDD   SUM_N 0.25u
ICASN VDD   CAS_N 0.25u
IABN  VDD   AB_N  0.25u
ICASP CAS_P 0     0.25u
IABP  AB_P  0     0.25u

*---------------------------------------------------------------- output stage
* The loop holds both gates at their quiescent levels, GP referred to VDD
* because it sits a PMOS source-gate voltage below the supply.
VGP GP 0 {vdd-0.754}
VGN GN 0 0.610

*---------------------------------------------------------------- sink replicas
VRG  RG  0 0
VR1D R1D 0 0
VR1S R1S 0 0
VR2D R2D 0 0
VR2S R2S 0 0
XR1 R1D RG R1S 0 sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2 R2D RG R2S 0 sky130_fd_pr__nfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
option numdgt=9
op

*---------------------------------------------------------------- replicas at the sinks' voltages
let gate_v = v(sum_n)
let left_d = v(pdn)
let left_s = v(xdut.sn1)
let right_d = v(pdp)
let right_s = v(xdut.sn2)
alter VRG  dc = $&gate_v
alter VR1D dc = $&left_d
alter VR1S dc = $&left_s
alter VR2D dc = $&right_d
alter VR2S dc = $&right_s
op

*---------------------------------------------------------------- figures
let fold_left_v   = @m.xr1.msky130_fd_pr__nfet_01v8[vds]
let fold_right_v  = @m.xr2.msky130_fd_pr__nfet_01v8[vds]
let vdsat_left_v  = @m.xr1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_right_v = @m.xr2.msky130_fd_pr__nfet_01v8[vdsat]
let margin_left   = fold_left_v - vdsat_left_v
let margin_right  = fold_right_v - vdsat_right_v
let headroom_v    = min(margin_left, margin_right)
echo "fold_left_v = $&fold_left_v"
echo "fold_right_v = $&fold_right_v"
echo "vdsat_left_v = $&vdsat_left_v"
echo "vdsat_right_v = $&vdsat_right_v"
echo "headroom_v = $&headroom_v"
.endc
.end
