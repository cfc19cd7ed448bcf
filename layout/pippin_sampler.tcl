#------------------------------------------------------------------------------
# pippin_sampler.tcl  Magic layout of the bootstrapped sampler
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] pippin_draw.tcl]

#------------------------------------------------------------------------------
# Device cells
#------------------------------------------------------------------------------

draw::kinds pippin_sampler {
    n_wide   nfet_g5v0d10v5  {w 1.5  l 0.5}
    n_unit   nfet_g5v0d10v5  {w 1    l 0.5}
    n_small  nfet_g5v0d10v5  {w 0.5  l 0.5}
    n_long   nfet_g5v0d10v5  {w 0.42 l 1}
    p_wide   pfet_g5v0d10v5  {w 3    l 0.5}
    p_unit   pfet_g5v0d10v5  {w 1    l 0.5}
    p_long   pfet_g5v0d10v5  {w 0.42 l 1}
    p_min    pfet_g5v0d10v5  {w 0.42 l 0.5}
    p_weak   pfet_g5v0d10v5  {w 0.42 l 2}
    switch   nfet_01v8       {w 1    l 0.2}
    replica  nfet_01v8       {w 0.42 l 0.15}
    hold     cap_mim_m3_1    {w 27.1 l 27.1}
    boost    cap_mim_m3_1    {w 10   l 10}
    anchor   cap_mim_m3_1    {w 14   l 14}
    delay    cap_mim_m3_1    {w 4    l 4}
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------
# The thick-oxide devices fill three rows: the N devices, the P devices whose
# well is on VDD, and the plate devices whose well is on TOP. The switch and
# MIN stand alone in a thin row beside the hold square.

set rows {
    thick_n VSS {
        XMI1N  n_wide   CLK    CKB    VSS
        XMI2N  n_small  CKB    CK     VSS
        XMI3N  n_long   CK     CKD    VSS
        XMGE   n_wide   CKB    GATE   VSS
        XMGL   n_wide   CKD    VSS    GATE
        XMBOT  n_unit   CKD    BOTTOM VSS
        XMHOF  n_small  CKD    VSS    CHARGE
        XMZN   n_long   GATE   LINK   BOTTOM
        XMZK   n_unit   CK     BOTTOM LINK
    }
    thick_p VDD {
        XMI1P  p_wide   CLK    CKB    VDD
        XMI2P  p_unit   CKB    VDD    CK
        XMI3P  p_long   CK     CKD    VDD
    }
    plate_p TOP {
        XMCHG  p_unit   CHARGE VDD    TOP
        XMZP   p_min    GATE   TOP    LINK
        XMTG   p_weak   LINK   GATE   TOP
        XMTH   p_weak   LINK   TOP    CHARGE
    }
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

draw::begin pippin_sampler \
    {VDD VSS CLK VIN CKB CK CKD CHARGE LINK TOP BOTTOM GATE HOLD} \
    {VDD VSS CLK VIN HOLD}

lassign [draw::hold_square {XCH1 XCH2 XCH3 XCH4} hold HOLD VSS] square_right strap_y
draw::switch_row switch VSS HOLD $square_right $strap_y {
    XMIN   replica  GATE   BOTTOM VIN
    XMSW   switch   GATE   VIN    HOLD
}
draw::thick_rows $rows

# bootstrap and delay capacitors beside the rows
draw::caps thick_n {
    XCBG   anchor   BOTTOM VSS
    XCB    boost    TOP    BOTTOM
    XCD    delay    CKD    VSS
}

draw::finish
