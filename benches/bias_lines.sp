Pippin-hold bias line bench
*------------------------------------------------------------------------------
* bias_lines.sp  bias mirror line currents against their design ratio
*------------------------------------------------------------------------------
* Each line is held by a source at its client's operating point. The sink
* lines end on PMOS diodes, so they are held below VDD, and the source lines
* end on NMOS diodes, so they are held above VSS.

*---------------------------------------------------------------- supplies
VDD  VDD  0 {vdd}
VREF REF  0 1.8
IREF REF  IBIAS 1u

*---------------------------------------------------------------- bias mirror
XDUT VDD 0 IBIAS INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N pippin_bias

*---------------------------------------------------------------- sink lines
VINP_P VDD INP_P 0.457
VCAS_P VDD CAS_P 0.904
VAB_P  VDD AB_P  1.328

*---------------------------------------------------------------- source lines
VINP_N INP_N  0 0.537
VSUM_N SUM_N  0 0.756
VCAS_N CAS_N  0 0.809
VAB_N  AB_N   0 1.304
VTRIM  TRIM_N 0 0.398

.control
option numdgt=9
op

* design currents, one unit IBIAS/4, the trim line a quarter unit
let unit = 1u / 4
let inp_p_na  = i(vinp_p) * 1e9
let cas_p_na  = i(vcas_p) * 1e9
let ab_p_na   = i(vab_p)  * 1e9
let inp_n_na  = i(vinp_n) * 1e9
let sum_n_na  = i(vsum_n) * 1e9
let cas_n_na  = i(vcas_n) * 1e9
let ab_n_na   = i(vab_n)  * 1e9
let trim_n_na = i(vtrim)  * 1e9

let ratios = vector(8)
let ratios[0] = i(vinp_p) / unit
let ratios[1] = i(vcas_p) / unit
let ratios[2] = i(vab_p)  / unit
let ratios[3] = i(vinp_n) / unit
let ratios[4] = i(vsum_n) / unit
let ratios[5] = i(vcas_n) / unit
let ratios[6] = i(vab_n)  / unit
let ratios[7] = i(vtrim)  / (unit / 4)
let line_dev_pct = vecmax(abs(ratios - 1)) * 100

echo "inp_p_na = $&inp_p_na"
echo "cas_p_na = $&cas_p_na"
echo "ab_p_na = $&ab_p_na"
echo "inp_n_na = $&inp_n_na"
echo "sum_n_na = $&sum_n_na"
echo "cas_n_na = $&cas_n_na"
echo "ab_n_na = $&ab_n_na"
echo "trim_n_na = $&trim_n_na"
echo "line_dev_pct = $&line_dev_pct"
.endc
.end
