#------------------------------------------------------------------------------
# pippin_bias.tcl  Magic layout of the bias mirror
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] pippin_draw.tcl]

#------------------------------------------------------------------------------
# Device cells
#------------------------------------------------------------------------------

draw::kinds pippin_bias {
    unit_n  nfet_01v8      {w 2 l 20}
    unit_p  pfet_01v8_lvt  {w 4 l 10}
    tail_cf cap_mim_m3_1   {w 22.4 l 22.4}
    line_cf cap_mim_m3_1   {w 19.35 l 19.35}
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------
# The four reference diode units hold the middle of the NMOS row with two
# sinks on each side. The PMOS diode holds the middle of the PMOS row, with
# the trim stack split two and two around it so that its centroid is there
# too, and the sources outside. Both rows end in dummies on their rail.

set rows {
    unit_n VSS {
        DMN1   unit_n  VSS   VSS    VSS
        XMS1   unit_n  IBIAS INP_P  VSS
        XMS2   unit_n  IBIAS VSS    CAS_P
        XMD1   unit_n  IBIAS IBIAS  VSS
        XMD2   unit_n  IBIAS VSS    IBIAS
        XMD3   unit_n  IBIAS IBIAS  VSS
        XMD4   unit_n  IBIAS VSS    IBIAS
        XMS3   unit_n  IBIAS AB_P   VSS
        XMS4   unit_n  IBIAS VSS    PB
        DMN2   unit_n  VSS   VSS    VSS
    }
    unit_p VDD {
        DMP1   unit_p  VDD   VDD    VDD
        XMP1   unit_p  PB    INP_N  VDD
        XMP2   unit_p  PB    VDD    SUM_N
        XMP5A  unit_p  PB    TS1    VDD
        XMP5B  unit_p  PB    TS1    TS2
        XMPD   unit_p  PB    PB     VDD
        XMP5C  unit_p  PB    TS2    TS3
        XMP5D  unit_p  PB    TS3    TRIM_N
        XMP3   unit_p  PB    VDD    CAS_N
        XMP4   unit_p  PB    AB_N   VDD
        DMP2   unit_p  VDD   VDD    VDD
    }
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

draw::begin pippin_bias \
    {TS1 TS2 TS3 PB VDD VSS IBIAS INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N} \
    {VDD VSS IBIAS INP_P INP_N SUM_N CAS_P CAS_N AB_P AB_N TRIM_N}
draw::rows $rows

# Line filters above the rows, each filter's units together. The 3 pF
# filters take two columns of two units each, and the tail filters share the
# last column.
draw::grid 7 {
    XCF_AB_P_1  line_cf AB_P  VDD
    XCF_AB_P_2  line_cf AB_P  VDD
    XCF_AB_N_1  line_cf AB_N  VSS
    XCF_AB_N_2  line_cf AB_N  VSS
    XCF_CAS_N_1 line_cf CAS_N VSS
    XCF_CAS_N_2 line_cf CAS_N VSS
    XCF_INP_N   tail_cf INP_N VSS
    XCF_AB_P_3  line_cf AB_P  VDD
    XCF_AB_P_4  line_cf AB_P  VDD
    XCF_AB_N_3  line_cf AB_N  VSS
    XCF_AB_N_4  line_cf AB_N  VSS
    XCF_CAS_N_3 line_cf CAS_N VSS
    XCF_CAS_N_4 line_cf CAS_N VSS
    XCF_INP_P   tail_cf INP_P VDD
}

draw::finish
