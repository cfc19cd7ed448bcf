#------------------------------------------------------------------------------
# pippin_sum.tcl  Magic layout of the folded-cascode summing stage
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] pippin_draw.tcl]

#------------------------------------------------------------------------------
# Device cells
#------------------------------------------------------------------------------

draw::kinds pippin_sum {
    mirror_p  pfet_01v8_lvt     {w 8.5 l 8.5}
    casc_p    pfet_01v8_lvt     {w 16 l 1}
    ab_p      pfet_01v8_lvt     {w 8 l 1}
    diode_cp  pfet_01v8_lvt     {w 0.42 l 8}
    rep_p1    pfet_01v8_lvt     {w 0.42 l 3.2}
    rep_p2    pfet_01v8_lvt     {w 2 l 1}
    casc_n    nfet_01v8_lvt     {w 8 l 1}
    ab_n      nfet_01v8         {w 8 l 1}
    diode_cn  nfet_01v8_lvt     {w 0.8 l 18.5}
    rep_n2    nfet_01v8         {w 2 l 1}
    rep_n1    nfet_01v8         {w 0.42 l 0.8}
    sink      nfet_01v8         {w 5 l 20}
    half      res_high_po_1p41  {l 123.07}
    guard     cap_mim_m3_1      {w 7 l 7}
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------
# Every resistor is two equal segments joined in the lower channel, so the
# resistor row is half the height of a single unit. The two sink resistors
# stand ABBA in the middle of their row, with the halves of each chain
# placed symmetrically around them.
#
# The sink units form an array of six rows of three between end dummies.
# The units of each sink are placed point-symmetric about the array's
# middle, so both sinks share its centroid, and the bias diode XMNBD and a
# dummy take the two middle places. The top mirror is split into two
# fingers of W 8.5, placed ABBA. The PMOS bias diodes sit in the mirror row,
# because in the cascode row their extra tracks put the middle of the wide
# devices more than 15 um from the ring (LU.3).

set rows {
    resistor VSS {
        DR1    half     VSS   VSS
        XRBD1a half     SD0   RBD1M
        XRBD1b half     SD1   RBD1M
        XRBD2a half     SD1   RBD2M
        XRBD2b half     SD2   RBD2M
        XRBD3a half     SD2   RBD3M
        XRBD3b half     SD3   RBD3M
        XRBD4a half     SD3   RBD4M
        XRBD4b half     SD4   RBD4M
        XRCD1a half     CD0   RCD1M
        XRCD1b half     CD1   RCD1M
        XRCD2a half     CD1   RCD2M
        XRCD2b half     CD2   RCD2M
        XRCD3a half     CD2   RCD3M
        XRCD3b half     CD3   RCD3M
        XRCD4a half     CD3   RCD4M
        XRCD4b half     CD4   RCD4M
        XRN1a  half     SN1   RN1M
        XRN2a  half     SN2   RN2M
        XRN2b  half     VSS   RN2M
        XRN1b  half     VSS   RN1M
        XRCD5a half     CD4   RCD5M
        XRCD5b half     CD5   RCD5M
        XRCD6a half     CD5   RCD6M
        XRCD6b half     CD6   RCD6M
        XRCD7a half     CD6   RCD7M
        XRCD7b half     CD7   RCD7M
        XRCD8a half     CD7   RCD8M
        XRCD8b half     VSS   RCD8M
        XRBD5a half     SD4   RBD5M
        XRBD5b half     SD5   RBD5M
        XRBD6a half     SD5   RBD6M
        XRBD6b half     SD6   RBD6M
        XRBD7a half     SD6   RBD7M
        XRBD7b half     SD7   RBD7M
        XRBD8a half     SD7   RBD8M
        XRBD8b half     VSS   RBD8M
        DR2    half     VSS   VSS
    }
    sink_1 VSS {
        DS11   sink     VSS   VSS   VSS
        XMN2a  sink     SUM_N PDP   SN2
        XMN1a  sink     SUM_N PDN   SN1
        XMN2b  sink     SUM_N PDP   SN2
        DS12   sink     VSS   VSS   VSS
    }
    sink_2 VSS {
        DS21   sink     VSS   VSS   VSS
        XMN1b  sink     SUM_N PDN   SN1
        XMN2c  sink     SUM_N PDP   SN2
        XMN1c  sink     SUM_N PDN   SN1
        DS22   sink     VSS   VSS   VSS
    }
    sink_3 VSS {
        DS31   sink     VSS   VSS   VSS
        XMN1d  sink     SUM_N PDN   SN1
        DS32   sink     VSS   VSS   VSS
        XMN2d  sink     SUM_N PDP   SN2
        DS33   sink     VSS   VSS   VSS
    }
    sink_4 VSS {
        DS41   sink     VSS   VSS   VSS
        XMN2e  sink     SUM_N PDP   SN2
        XMNBD  sink     SUM_N SUM_N SD0
        XMN1e  sink     SUM_N PDN   SN1
        DS42   sink     VSS   VSS   VSS
    }
    sink_5 VSS {
        DS51   sink     VSS   VSS   VSS
        XMN1f  sink     SUM_N PDN   SN1
        XMN2f  sink     SUM_N PDP   SN2
        XMN1g  sink     SUM_N PDN   SN1
        DS52   sink     VSS   VSS   VSS
    }
    sink_6 VSS {
        DS61   sink     VSS   VSS   VSS
        XMN2g  sink     SUM_N PDP   SN2
        XMN1h  sink     SUM_N PDN   SN1
        XMN2h  sink     SUM_N PDP   SN2
        DS62   sink     VSS   VSS   VSS
    }
    control_n VSS {
        DCN1   casc_n   VSS   VSS   VSS
        XMNC1  casc_n   CAS_N Y     PDN
        XMNC2  casc_n   CAS_N GN    PDP
        XMAB2  ab_n     AB_N  X     Y
        XMAB4  ab_n     AB_N  GP    GN
        DCN2   ab_n     VSS   VSS   VSS
        XMNCD  diode_cn CAS_N CAS_N CD0
        XMAN2  rep_n2   AB_N  AB_N  ABN1
        XMAN1  rep_n1   ABN1  ABN1  VSS
    }
    control_p VDD {
        DCP1   casc_p   VDD   VDD   VDD
        XMPC1  casc_p   CAS_P X     NDN
        XMPC2  casc_p   CAS_P GP    NDP
        DAB1   ab_p     VDD   VDD   VDD
        XMAB3  ab_p     AB_P  GN    GP
        DCP2   ab_p     VDD   VDD   VDD
    }
    mirror VDD {
        DMP1   mirror_p VDD   VDD   VDD
        XMP1_1 mirror_p X     NDN   VDD
        XMP2_1 mirror_p X     NDP   VDD
        XMP2_2 mirror_p X     NDP   VDD
        XMP1_2 mirror_p X     NDN   VDD
        DMP2   mirror_p VDD   VDD   VDD
        XMPCD  diode_cp CAS_P CAS_P VDD
        XMAP1  rep_p1   ABP1  ABP1  VDD
        XMAP2  rep_p2   AB_P  AB_P  ABP1
    }
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

draw::begin pippin_sum \
    {RBD1M RBD2M RBD3M RBD4M RBD5M RBD6M RBD7M RBD8M
     RCD1M RCD2M RCD3M RCD4M RCD5M RCD6M RCD7M RCD8M RN1M RN2M
     X Y SN1 SN2 SD0 SD1 SD2 SD3 SD4 SD5 SD6 SD7 CD0 CD1 CD2 CD3 CD4 CD5 CD6 CD7
     ABP1 ABN1 PDP PDN NDP NDN GP GN SUM_N CAS_P CAS_N AB_P AB_N VDD VSS} \
    {VDD VSS PDP PDN NDP NDN GP GN SUM_N CAS_P CAS_N AB_P AB_N}
draw::rows $rows
draw::caps resistor {
    XCY guard Y VSS
}
draw::finish
