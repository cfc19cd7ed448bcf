#------------------------------------------------------------------------------
# pippin_inp.tcl  Magic layout of the constant-gm input stage
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] pippin_draw.tcl]

#------------------------------------------------------------------------------
# Device cells
#------------------------------------------------------------------------------

draw::kinds pippin_inp {
    pair_p  pfet_01v8_lvt  {w 8.5 l 17}
    diode_p pfet_01v8_lvt  {w 4.25 l 8.5}
    shunt_p pfet_01v8_lvt  {w 4 l 1}
    tail_p  pfet_01v8_lvt  {w 8 l 2}
    pair_n  nfet_01v8_lvt  {w 1.6 l 20}
    sense_n nfet_01v8_lvt  {w 1.335 l 20}
    tail_n  nfet_01v8      {w 4 l 2}
    cap     cap_mim_m3_1   {w 7 l 7}
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------
# The input pairs are split into halves with their Zener diodes beside them,
# each diode half at the pair's W/L. The P halves are placed ABBA in one row,
# the narrower N halves in two rows, crossed so that every N device has its
# centroid at the middle of the pair. Every row ends in dummies whose
# terminals all sit on the rail of their well.

set rows {
    tail_n VSS {
        DTN1   tail_n  VSS   VSS   VSS
        XMTN1  tail_n  INP_N VSS   SN
        XMTN2  tail_n  INP_N SN    VSS
        XMTN3  tail_n  INP_N VSS   SN
        XMTN4  tail_n  INP_N SN    VSS
        XMTN5  tail_n  INP_N VSS   SN
        XMBN   tail_n  INP_N INP_N VSS
        XMTN6  tail_n  INP_N VSS   SN
        XMTN7  tail_n  INP_N SN    VSS
        XMTN8  tail_n  INP_N VSS   SN
        XMTN9  tail_n  INP_N SN    VSS
        DTN2   tail_n  VSS   VSS   VSS
    }
    pair_n_low VSS {
        DPN1   pair_n  VSS   VSS   VSS
        XMSN_1 sense_n ZM    ZG    SN
        XMZN_1 pair_n  ZM    SN    ZM
        XMN1_1 pair_n  INP   SN    NDP
        XMN2_1 pair_n  INN   SN    NDN
        DPN2   pair_n  VSS   VSS   VSS
    }
    pair_n_high VSS {
        DPN3   pair_n  VSS   VSS   VSS
        XMN2_2 pair_n  INN   NDN   SN
        XMN1_2 pair_n  INP   NDP   SN
        XMZN_2 pair_n  ZM    ZM    SN
        XMSN_2 sense_n ZM    SN    ZG
        DPN4   pair_n  VSS   VSS   VSS
    }
    pair_p SP {
        DPP1   pair_p  SP    SP    SP
        XMZP_1 diode_p ZM    ZM    SP
        XMP1_1 pair_p  INP   SP    PDP
        XMP2_1 pair_p  INN   SP    PDN
        XMP2_2 pair_p  INN   PDN   SP
        XMP1_2 pair_p  INP   PDP   SP
        XMZP_2 diode_p ZM    SP    ZM
        DPP2   pair_p  SP    SP    SP
        XMSH   shunt_p ZG    SP    SN
    }
    tail_p VDD {
        DTP1   tail_p  VDD   VDD   VDD
        XMTP1  tail_p  INP_P VDD   SP
        XMTP2  tail_p  INP_P SP    VDD
        XMTP3  tail_p  INP_P VDD   SP
        XMTP4  tail_p  INP_P SP    VDD
        XMBP   tail_p  INP_P VDD   INP_P
        XMRP   tail_p  INP_P ZG    VDD
        XMTP5  tail_p  INP_P VDD   SP
        XMTP6  tail_p  INP_P SP    VDD
        XMTP7  tail_p  INP_P VDD   SP
        XMTP8  tail_p  INP_P SP    VDD
        DTP2   tail_p  VDD   VDD   VDD
        XMCL   tail_p  INN   ZG    VSS
    }
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

draw::begin pippin_inp \
    {SN ZG SP ZM INP INN PDP PDN NDP NDN INP_P INP_N VDD VSS} \
    {VDD VSS INP INN PDP PDN NDP NDN INP_P INP_N}
draw::rows $rows

# Zener capacitor beside the upper N row
draw::caps pair_n_high {
    XCZG cap ZG SN
}

draw::finish
