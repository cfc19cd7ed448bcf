Pippin-hold settle bench
*------------------------------------------------------------------------------
* settle.sp  full-scale steps at track start, then repeats
*------------------------------------------------------------------------------

.include benches/settle_run.sp
.include benches/macro_levels.sp
.end
