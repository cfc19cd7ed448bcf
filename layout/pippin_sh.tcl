#------------------------------------------------------------------------------
# pippin_sh.tcl  Magic layout of the sample-and-hold macro
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] pippin_draw.tcl]

#------------------------------------------------------------------------------
# Leaves
#------------------------------------------------------------------------------

draw::leaves {
    XSAMP  pippin_sampler
    XINP   pippin_inp
    XBIAS  pippin_bias
    XSUM   pippin_sum
    XTRIM  pippin_trim
    XOUT   pippin_out
    XRANGE pippin_range
}

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
# The summing stage, the tallest leaf, stands in the middle. Left of it the
# sampler and the input stage sit side by side over the bias mirror, which
# sits over the trim DAC. The trim DAC stands right so that the bias mirror's
# IBIAS riser passes it to the bottom edge. Right of the summing stage the
# output stage sits over the range select. Gaps and margins are in um.

set plan {
    row 4 {
        {column 12 {{right XTRIM} XBIAS {row 4 {XSAMP XINP}}}}
        XSUM
        {column 4 {XRANGE XOUT}}
    }
}
draw::floorplan pippin_sh $plan {14 4 4 4}

#------------------------------------------------------------------------------
# Supplies
#------------------------------------------------------------------------------

set supply_width 5.0

draw::supply VDD $supply_width {
    {port XINP.VDD -2}     {XSAMP.VDD XINP.VDD XSUM.VDD XOUT.VDD}
    {port XBIAS.VDD -4}    {XBIAS.VDD}
    {port XTRIM.VDD -2}    {XTRIM.VDD XRANGE.VDD}
}
draw::supply VSS $supply_width {
    {port XSAMP.VSS -12}   {XSAMP.VSS XINP.VSS XSUM.VSS XOUT.VSS}
    {port XBIAS.VSS -8}    {XBIAS.VSS}
    {port XTRIM.VSS}       {XTRIM.VSS XRANGE.VSS}
}

#------------------------------------------------------------------------------
# Straps between blocks
#------------------------------------------------------------------------------
# Net, then one or two segments, each a track and the ports that it joins.
# The input stage's outputs and the summing stage's gates take neighbouring
# tracks across the top, HOLD stays between the sampler and the input stage,
# and the bias lines cross at the bias mirror's rows.

set straps {
    HOLD   {{port XSAMP.HOLD -1}    {XSAMP.HOLD XINP.INP}}
    BUF    {{port XINP.PDP -4}      {XINP.INN XOUT.VOUT}
            {port XRANGE.BUF -3}    {XOUT.VOUT XRANGE.BUF}}
    PDP    {{port XINP.PDP}         {XINP.PDP XSUM.PDP}
            {port XTRIM.TRB 1}      {XSUM.PDP XTRIM.TRA}}
    PDN    {{port XINP.PDP -1}      {XINP.PDN XSUM.PDN}
            {port XTRIM.TRB}        {XSUM.PDN XTRIM.TRB}}
    NDN    {{port XINP.PDP -2}      {XINP.NDN XSUM.NDN}}
    NDP    {{port XINP.PDP -3}      {XINP.NDP XSUM.NDP}}
    GP     {{port XINP.PDP 1}       {XSUM.GP XOUT.GP}}
    GN     {{port XINP.PDP -5}      {XSUM.GN XOUT.GN}}
    INP_P  {{below XSAMP 1}         {XBIAS.INP_P XINP.INP_P}}
    INP_N  {{below XSAMP 2}         {XBIAS.INP_N XINP.INP_N}}
    SUM_N  {{port XBIAS.SUM_N 1}    {XBIAS.SUM_N XSUM.SUM_N}}
    CAS_P  {{port XBIAS.SUM_N 2}    {XBIAS.CAS_P XSUM.CAS_P}}
    CAS_N  {{port XBIAS.SUM_N 3}    {XBIAS.CAS_N XSUM.CAS_N}}
    AB_P   {{port XBIAS.SUM_N 4}    {XBIAS.AB_P XSUM.AB_P}}
    AB_N   {{port XBIAS.SUM_N 5}    {XBIAS.AB_N XSUM.AB_N}}
    TRIM_N {{port XTRIM.TRIM_N}     {XBIAS.TRIM_N XTRIM.TRIM_N}}
}
foreach {net segments} $straps {
    draw::strap $net $segments
}

#------------------------------------------------------------------------------
# Pins
#------------------------------------------------------------------------------
# In the order of the subcircuit line. VIN leaves the sampler below its hold
# square and CLK above it, so that neither runs over HOLD.

draw::pin VDD   left
draw::pin VSS   left
draw::pin VIN   left   XSAMP.VIN    {below XSAMP 0}
draw::pin VOUT  right  XRANGE.VOUT  {port XRANGE.VOUT}
draw::pin CLK   left   XSAMP.CLK    {above XSAMP 0}
draw::pin IBIAS bottom XBIAS.IBIAS
draw::pin TRIM4 bottom XTRIM.TRIM4
draw::pin TRIM3 bottom XTRIM.TRIM3
draw::pin TRIM2 bottom XTRIM.TRIM2
draw::pin TRIM1 bottom XTRIM.TRIM1
draw::pin TRIM0 bottom XTRIM.TRIM0
draw::pin RANGE right  XRANGE.RANGE {port XRANGE.RANGE}

draw::report
draw::top_finish
