#------------------------------------------------------------------------------
# pippin_out.tcl  Magic layout of the class-AB output stage
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] pippin_draw.tcl]

#------------------------------------------------------------------------------
# Device cells
#------------------------------------------------------------------------------

draw::kinds pippin_out {
    out_p   pfet_01v8_lvt        {w 6.3 l 4}
    out_n   nfet_01v8            {w 6.7 l 1}
    zero    res_high_po_0p35     {l 288}
    miller  cap_mim_m3_1         {w 18.6 l 18.6}
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------
# The two zero resistors stand side by side between dummies, and the two
# Miller capacitors are stacked beside them, so that each half of the
# compensation sees the same surroundings.

set rows {
    out_n VSS {
        DON1   out_n   VSS   VSS   VSS
        XMNO   out_n   GN    VOUT  VSS
        DON2   out_n   VSS   VSS   VSS
    }
    zero VSS {
        DRZ1   zero    VSS   VSS
        XRCP   zero    GP    CP
        XRCN   zero    GN    CN
        DRZ2   zero    VSS   VSS
    }
    out_p VDD {
        DOP1   out_p   VDD   VDD   VDD
        XMPO   out_p   GP    VOUT  VDD
        DOP2   out_p   VDD   VDD   VDD
    }
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

draw::begin pippin_out {CP CN VDD VSS GP GN VOUT} {VDD VSS GP GN VOUT}
draw::rows $rows
draw::caps zero {
    XCCP miller CP VOUT
    XCCN miller CN VOUT
}
draw::finish
