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
# The switch and MIN stand alone in a thin row at the bottom, beside the hold
# square. The thick-oxide devices fill the three rows above it: the N
# devices, the plate devices whose well is on TOP, and the P devices whose
# well is on VDD. GATE and CHARGE are charged from the bootstrap capacitor
# each track phase, and every picofarad on them lowers the boost, so their
# devices stand nearest the bus and their risers next to the rows.

set rows {
    thick_n VSS {
        XMZN   n_long   GATE   LINK   BOTTOM
        XMGE   n_wide   CKB    GATE   VSS
        XMGL   n_wide   CKD    VSS    GATE
        XMHOF  n_small  CKD    CHARGE VSS
        XMZK   n_unit   CK     BOTTOM LINK
        XMBOT  n_unit   CKD    BOTTOM VSS
        XMI3N  n_long   CK     CKD    VSS
        XMI2N  n_small  CKB    CK     VSS
        XMI1N  n_wide   CLK    CKB    VSS
    }
    plate_p TOP {
        XMZP   p_min    GATE   LINK   TOP
        XMTG   p_weak   LINK   GATE   TOP
        XMTH   p_weak   LINK   TOP    CHARGE
        XMCHG  p_unit   CHARGE TOP    VDD
    }
    thick_p VDD {
        XMI3P  p_long   CK     CKD    VDD
        XMI2P  p_unit   CKB    VDD    CK
        XMI1P  p_wide   CLK    CKB    VDD
    }
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

draw::begin pippin_sampler \
    {HOLD VDD VSS CLK CKB CK CKD VIN BOTTOM LINK TOP CHARGE GATE} \
    {VDD VSS CLK VIN HOLD}

draw::switch_row switch VSS HOLD {
    XMIN   replica  GATE   BOTTOM VIN
    XMSW   switch   GATE   VIN    HOLD
}
draw::thick_rows $rows
draw::hold_square {XCH1 XCH2 XCH3 XCH4} hold HOLD VSS

# bootstrap and delay capacitors above the square
draw::caps thick_n {
    XCB    boost    TOP    BOTTOM
    XCBG   anchor   BOTTOM VSS
    XCD    delay    CKD    VSS
}

draw::finish
