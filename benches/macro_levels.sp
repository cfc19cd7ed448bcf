*------------------------------------------------------------------------------
* macro_levels.sp  the macro's levels above the leaves
*------------------------------------------------------------------------------

.include spice/pippin_buf.spice
.include spice/pippin_sh.spice
