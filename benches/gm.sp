*------------------------------------------------------------------------------
* gm.sp  input-stage transconductance against common mode
*------------------------------------------------------------------------------

* supplies and reference
VDD  VDD  0 {vdd}
VREF REF  0 1.8
IREF REF  IB 1u

* bias, unused branches tied off
XBIAS VDD 0 IB INP_P INP_N 0 VDD 0 VDD 0 0 pippin_bias

* input stage
XDUT VDD 0 INP INN PDP PDN NDP NDN INP_P INP_N pippin_inp

* folding nodes of the summing stage
VPDP PDP 0 0.3
VPDN PDN 0 0.3
VNDP NDP 0 {vdd-0.3}
VNDN NDN 0 {vdd-0.3}

* common mode and differential, 2 mV apart between the two sweeps
VCM CM  0  0.9
VDP INP CM 0.5m
VDN CM  INN 0.5m

.csparam vtop = {vdd-0.15+1e-4}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

dc VCM 0.15 $&vtop 0.01
alter VDP dc = -0.5m
alter VDN dc = -0.5m
dc VCM 0.15 $&vtop 0.01

* both pairs counted positive, P from its sourced currents, N from its sunk ones
let gm_p = (dc1.i(vpdn) - dc1.i(vpdp) - i(vpdn) + i(vpdp)) / 2m
let gm_n = (dc1.i(vndn) - dc1.i(vndp) - i(vndn) + i(vndp)) / 2m
wrdata gm_sweep.txt gm_p gm_n
.endc
.end
