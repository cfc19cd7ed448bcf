Pippin-hold settle bench on the extracted top cell
*------------------------------------------------------------------------------
* macro_settle.sp  settle bench on the drawn macro, no levels included
*------------------------------------------------------------------------------

.include benches/settle_run.sp
.end
