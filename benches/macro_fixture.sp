*------------------------------------------------------------------------------
* macro_fixture.sp  macro with the 2 pF load on VOUT
*------------------------------------------------------------------------------
* Included by the function, settle, current and acquisition benches, which
* each drive SRC and set range_v.

.include benches/macro_core.sp

*---------------------------------------------------------------- load
XCL  VOUT 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
