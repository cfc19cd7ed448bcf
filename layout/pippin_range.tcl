#------------------------------------------------------------------------------
# pippin_range.tcl  Magic layout of the output range select
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] pippin_draw.tcl]

#------------------------------------------------------------------------------
# Device cells
#------------------------------------------------------------------------------

draw::kinds pippin_range {
    unit     res_high_po_0p69   {l 424}
    switch   nfet_01v8          {w 4 l 0.25}
    pass_n   nfet_01v8_lvt      {w 0.84 l 0.5}
    pass_p   pfet_01v8_lvt      {w 1.75 l 0.5}
    inv_n    nfet_01v8          {w 0.42 l 0.15}
    inv_p    pfet_01v8          {w 0.84 l 0.15}
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------
# The three divider units stand side by side between dummies, so that their
# ratio is set by matching alone, and the same three units form the 1.8 V
# range's filter. The switch, the gate and the inverter sit in the rows above.

set rows {
    divider VSS {
        DRD1   unit    VSS    VSS
        XRD1   unit    BUF    VOUT
        XRD2   unit    VOUT   DMID
        XRD3   unit    DMID   DBOT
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

draw::begin pippin_range {DMID DBOT RANGEB VDD VSS BUF VOUT RANGE} {VDD VSS BUF VOUT RANGE}
draw::rows $rows
draw::finish
