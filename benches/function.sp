Pippin-hold function bench
*------------------------------------------------------------------------------
* function.sp  whole macro, staircase of six held levels
*------------------------------------------------------------------------------

.include benches/function_run.sp
.include benches/macro_levels.sp
.end
