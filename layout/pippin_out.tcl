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
    zero    res_high_po_0p35     {l 40.8}
    miller  cap_mim_m3_1         {w 18.6 l 18.6}
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------
# Each zero resistor is six segments in series, joined in the channels. The
# segments stand ABBA three times between dummies, so that the row is
# mirror-symmetric and both resistors share its centroid, and the two
# Miller capacitors are stacked beside them. Each half of the compensation
# thus sees the same surroundings.

set rows {
    out_n VSS {
        DON1   out_n   VSS   VSS   VSS
        XMNO   out_n   GN    VOUT  VSS
        DON2   out_n   VSS   VSS   VSS
    }
    zero VSS {
        DRZ1   zero    VSS   VSS
        XRCPa  zero    GP    RCPM1
        XRCNa  zero    GN    RCNM1
        XRCNb  zero    RCNM2 RCNM1
        XRCPb  zero    RCPM2 RCPM1
        XRCPc  zero    RCPM2 RCPM3
        XRCNc  zero    RCNM2 RCNM3
        XRCNd  zero    RCNM4 RCNM3
        XRCPd  zero    RCPM4 RCPM3
        XRCPe  zero    RCPM4 RCPM5
        XRCNe  zero    RCNM4 RCNM5
        XRCNf  zero    CN    RCNM5
        XRCPf  zero    CP    RCPM5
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

draw::begin pippin_out \
    {RCPM1 RCPM2 RCPM3 RCPM4 RCPM5 RCNM1 RCNM2 RCNM3 RCNM4 RCNM5
     CP CN VDD VSS GP GN VOUT} \
    {VDD VSS GP GN VOUT}
draw::rows $rows
draw::caps zero {
    XCCP miller CP VOUT
    XCCN miller CN VOUT
}
draw::finish
