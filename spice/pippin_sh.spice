*------------------------------------------------------------------------------
* pippin_sh.spice  Pippin-hold sample-and-hold macro
*------------------------------------------------------------------------------

.subckt pippin_sh VDD VSS VIN VOUT CLK IBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE

XBIAS  VDD VSS IBIAS INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N pippin_bias
XSAMP  VDD VSS CLK VIN HOLD pippin_sampler
XBUF   VDD VSS HOLD BUF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N pippin_buf
XRANGE VDD VSS BUF VOUT RANGE pippin_range

.ends pippin_sh
