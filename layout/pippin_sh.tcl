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
# Signal order from left to right, with the bias mirror under the sampler
# and the input stage, and the trim DAC under the output stage, so that both
# meet the bottom edge with their pins. Gaps and margins are in um.

set plan {
    row 12 {
        {column 24 {XBIAS {row 12 {XSAMP XINP}}}}
        XSUM
        {column 24 {XTRIM XOUT}}
        XRANGE
    }
}
draw::floorplan pippin_sh $plan {16 10 6 10}

#------------------------------------------------------------------------------
# Supplies
#------------------------------------------------------------------------------

set supply_width 4.0

draw::supply VDD $supply_width {
    top              {XSAMP.VDD XINP.VDD XSUM.VDD XOUT.VDD XRANGE.VDD}
    {above XBIAS 1}  {XBIAS.VDD}
    {above XTRIM 1}  {XTRIM.VDD}
}
draw::supply VSS $supply_width {
    bottom           {XBIAS.VSS XSUM.VSS XTRIM.VSS XRANGE.VSS}
    {below XINP 1}   {XSAMP.VSS XINP.VSS}
    {below XOUT 1}   {XOUT.VSS}
}

#------------------------------------------------------------------------------
# Straps between blocks
#------------------------------------------------------------------------------
# net, then one or two segments, each a track and the ports that it joins

set straps {
    HOLD   {{above XSAMP 1}     {XSAMP.HOLD XINP.INP}}
    BUF    {{port XINP.INN -1}      {XINP.INN XOUT.VOUT XRANGE.BUF}}
    PDP    {{port XINP.PDP 1}       {XINP.PDP XSUM.PDP}
            {port XTRIM.TRA}        {XSUM.PDP XTRIM.TRA}}
    PDN    {{port XINP.PDN -1}      {XINP.PDN XSUM.PDN}
            {port XTRIM.TRB -1}     {XSUM.PDN XTRIM.TRB}}
    NDP    {{port XINP.NDP -1}      {XINP.NDP XSUM.NDP}}
    NDN    {{port XINP.NDN 1}       {XINP.NDN XSUM.NDN}}
    GP     {{port XSUM.GP 1}        {XSUM.GP XOUT.GP}}
    GN     {{port XSUM.GN -1}       {XSUM.GN XOUT.GN}}
    INP_P  {{below XINP 3}          {XBIAS.INP_P XINP.INP_P}}
    INP_N  {{below XINP 4}          {XBIAS.INP_N XINP.INP_N}}
    SUM_N  {{port XSUM.SUM_N}       {XBIAS.SUM_N XSUM.SUM_N}}
    CAS_P  {{port XSUM.CAS_P -2}    {XBIAS.CAS_P XSUM.CAS_P}}
    CAS_N  {{port XSUM.CAS_N}       {XBIAS.CAS_N XSUM.CAS_N}}
    AB_P   {{port XSUM.AB_P -4}     {XBIAS.AB_P XSUM.AB_P}}
    AB_N   {{port XSUM.AB_N 2}      {XBIAS.AB_N XSUM.AB_N}}
    TRIM_N {{port XTRIM.TRIM_N -1}  {XBIAS.TRIM_N XTRIM.TRIM_N}}
}
foreach {net segments} $straps {
    draw::strap $net $segments
}

#------------------------------------------------------------------------------
# Pins
#------------------------------------------------------------------------------
# in the order of the subcircuit line

draw::pin VDD   top
draw::pin VSS   bottom
draw::pin VIN   left   XSAMP.VIN    {port XSAMP.VIN}
draw::pin VOUT  right  XRANGE.VOUT  {port XRANGE.VOUT}
draw::pin CLK   left   XSAMP.CLK    {port XSAMP.CLK 2}
draw::pin IBIAS bottom XBIAS.IBIAS
draw::pin TRIM4 bottom XTRIM.TRIM4
draw::pin TRIM3 bottom XTRIM.TRIM3
draw::pin TRIM2 bottom XTRIM.TRIM2
draw::pin TRIM1 bottom XTRIM.TRIM1
draw::pin TRIM0 bottom XTRIM.TRIM0
draw::pin RANGE right  XRANGE.RANGE {port XRANGE.RANGE -3}

draw::report
draw::top_finish
