#------------------------------------------------------------------------------
# pippin_range.tcl  Magic layout of the output range select
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] pippin_draw.tcl]

#------------------------------------------------------------------------------
# Device cells
#------------------------------------------------------------------------------

draw::kinds pippin_range {
    unit     res_high_po_0p69   {l 53}
    switch   nfet_01v8          {w 4 l 0.25}
    pass_n   nfet_01v8_lvt      {w 0.84 l 0.5}
    pass_p   pfet_01v8_lvt      {w 1.75 l 0.5}
    inv_n    nfet_01v8          {w 0.42 l 0.15}
    inv_p    pfet_01v8          {w 0.84 l 0.15}
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------
# Each divider unit is eight segments in series, joined in the channels.
# The segments of the three units are interleaved ABCCBA four times between
# dummies, so that all three share the row's centroid and their ratio is set
# by matching alone. The same three units form the 1.8 V range's filter.
# The switch, the gate and the inverter sit in the rows above.

set rows {
    divider VSS {
        DRD1   unit    VSS    VSS
        XRD1a  unit    BUF    RD1M1
        XRD2a  unit    VOUT   RD2M1
        XRD3a  unit    DMID   RD3M1
        XRD3b  unit    RD3M2  RD3M1
        XRD2b  unit    RD2M2  RD2M1
        XRD1b  unit    RD1M2  RD1M1
        XRD1c  unit    RD1M2  RD1M3
        XRD2c  unit    RD2M2  RD2M3
        XRD3c  unit    RD3M2  RD3M3
        XRD3d  unit    RD3M4  RD3M3
        XRD2d  unit    RD2M4  RD2M3
        XRD1d  unit    RD1M4  RD1M3
        XRD1e  unit    RD1M4  RD1M5
        XRD2e  unit    RD2M4  RD2M5
        XRD3e  unit    RD3M4  RD3M5
        XRD3f  unit    RD3M6  RD3M5
        XRD2f  unit    RD2M6  RD2M5
        XRD1f  unit    RD1M6  RD1M5
        XRD1g  unit    RD1M6  RD1M7
        XRD2g  unit    RD2M6  RD2M7
        XRD3g  unit    RD3M6  RD3M7
        XRD3h  unit    DBOT   RD3M7
        XRD2h  unit    DMID   RD2M7
        XRD1h  unit    VOUT   RD1M7
        DRD2   unit    VSS    VSS
    }
    switch_n VSS {
        DSN1   switch  VSS    VSS    VSS
        XMSW   switch  RANGE  DBOT   VSS
        XMTN   pass_n  RANGEB BUF    DBOT
        XMIN   inv_n   RANGE  RANGEB VSS
        DSN2   inv_n   VSS    VSS    VSS
    }
    switch_p VDD {
        DSP1   pass_p  VDD    VDD    VDD
        XMTP   pass_p  RANGE  BUF    DBOT
        XMIP   inv_p   RANGE  RANGEB VDD
        DSP2   inv_p   VDD    VDD    VDD
    }
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

draw::begin pippin_range \
    {RD1M1 RD1M2 RD1M3 RD1M4 RD1M5 RD1M6 RD1M7 RD2M1 RD2M2 RD2M3
     RD2M4 RD2M5 RD2M6 RD2M7 RD3M1 RD3M2 RD3M3 RD3M4 RD3M5 RD3M6 RD3M7
     DMID DBOT RANGEB VDD VSS BUF VOUT RANGE} \
    {VDD VSS BUF VOUT RANGE}
draw::rows $rows
draw::finish
