*------------------------------------------------------------------------------
* pippin_buf.spice  unity-gain hold buffer
*------------------------------------------------------------------------------

.subckt pippin_buf VDD VSS INP OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N

* OUT closes the loop on the inverting input
XINP  VDD VSS INP OUT PDP PDN NDP NDN INP_P INP_N pippin_inp
XSUM  VDD VSS PDP PDN NDP NDN GP GN SUM_N CAS_P CAS_N AB_P AB_N pippin_sum
XTRIM VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PDP PDN TRIM_N pippin_trim
XOUT  VDD VSS GP GN OUT pippin_out

.ends pippin_buf
