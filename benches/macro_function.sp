Pippin-hold function bench on the extracted top cell
*------------------------------------------------------------------------------
* macro_function.sp  function bench on the drawn macro, no levels included
*------------------------------------------------------------------------------

.include benches/function_run.sp
.end
