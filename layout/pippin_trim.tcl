#------------------------------------------------------------------------------
# pippin_trim.tcl  Magic layout of the offset-trim current DAC
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] pippin_draw.tcl]

#------------------------------------------------------------------------------
# Device cells
#------------------------------------------------------------------------------

draw::kinds pippin_trim {
    unit    nfet_01v8  {w 2 l 8}
    steer   nfet_01v8  {w 0.42 l 0.5}
    inv_n   nfet_01v8  {w 0.42 l 0.15}
    inv_p   pfet_01v8  {w 0.84 l 0.15}
}

#------------------------------------------------------------------------------
# Unit array
#------------------------------------------------------------------------------
# The 32 reference diodes and the 31 bit units fill an array of 5 rows of 13
# slots. Slots are taken in pairs that mirror each other through the centre
# slot, nearest pair first: bit 4 gets the 8 nearest pairs, then bit 3 4
# pairs, bit 2 2 pairs and bit 1 one pair, and the reference takes the next
# 16 pairs round the edge. The two corner slots left over hold dummies.
# Bit 0 takes the centre slot. Every group
# then has its centroid at the centre, and the MSB carry compares the two
# groups nearest to it. Distances are weighted by the drawn row and slot
# pitch, since a row with its channels is taller than a slot is wide.

set array_rows    5
set array_columns 13
set row_pitch     13.2
set slot_pitch    9.6
set groups        {4 8  3 4  2 2  1 1  ref 16  dummy 1}

set centre_row    [expr {$array_rows / 2}]
set centre_column [expr {$array_columns / 2}]
set centre_index  [expr {$centre_row * $array_columns + $centre_column}]

# lower half of the array, nearest first
set half {}
for {set index 0} {$index < $centre_index} {incr index} {
    set row    [expr {$index / $array_columns}]
    set column [expr {$index % $array_columns}]
    set distance [expr {hypot(($row - $centre_row) * $row_pitch,
                              ($column - $centre_column) * $slot_pitch)}]
    lappend half [list $distance $row $column]
}
set half [lsort -real -index 0 $half]

# group of every slot
set owner [dict create "$centre_row $centre_column" 0]
set position 0
foreach {group pairs} $groups {
    foreach slot [lrange $half $position [expr {$position + $pairs - 1}]] {
        lassign $slot distance row column
        dict set owner "$row $column" $group
        dict set owner "[expr {$array_rows - 1 - $row}] [expr {$array_columns - 1 - $column}]" $group
    }
    incr position $pairs
}

# one row of device lines each, dummies at both ends
set rows {}
set count [dict create ref 0 dummy 0 0 0 1 0 2 0 3 0 4 0]
for {set row 0} {$row < $array_rows} {incr row} {
    set lines "DU${row}A unit VSS VSS VSS\n"
    for {set column 0} {$column < $array_columns} {incr column} {
        set group [dict get $owner "$row $column"]
        set number [dict get $count $group]
        dict incr count $group
        if {$group eq "dummy"} {
            append lines "DU${row}_$number unit VSS VSS VSS\n"
        } elseif {$group eq "ref"} {
            append lines "XMD$number unit TRIM_N TRIM_N VSS\n"
        } else {
            append lines "XMU${group}_$number unit TRIM_N D$group VSS\n"
        }
    }
    append lines "DU${row}B unit VSS VSS VSS\n"
    lappend rows array_$row VSS $lines
}

#------------------------------------------------------------------------------
# Steering and inverters
#------------------------------------------------------------------------------

lappend rows steer VSS {
    DS1    steer  VSS     VSS     VSS
    XMSA4  steer  TRIM4   TRA     D4
    XMSB4  steer  TRIMB4  TRB     D4
    XMSA3  steer  TRIM3   TRA     D3
    XMSB3  steer  TRIMB3  TRB     D3
    XMSA2  steer  TRIM2   TRA     D2
    XMSB2  steer  TRIMB2  TRB     D2
    XMSA1  steer  TRIM1   TRA     D1
    XMSB1  steer  TRIMB1  TRB     D1
    XMSA0  steer  TRIM0   TRA     D0
    XMSB0  steer  TRIMB0  TRB     D0
    DS2    steer  VSS     VSS     VSS
}

lappend rows inverter_n VSS {
    DIN1   inv_n  VSS     VSS     VSS
    XMIN4  inv_n  TRIM4   TRIMB4  VSS
    XMIN3  inv_n  TRIM3   TRIMB3  VSS
    XMIN2  inv_n  TRIM2   TRIMB2  VSS
    XMIN1  inv_n  TRIM1   TRIMB1  VSS
    XMIN0  inv_n  TRIM0   TRIMB0  VSS
    DIN2   inv_n  VSS     VSS     VSS
}

lappend rows inverter_p VDD {
    DIP1   inv_p  VDD     VDD     VDD
    XMIP4  inv_p  TRIM4   TRIMB4  VDD
    XMIP3  inv_p  TRIM3   TRIMB3  VDD
    XMIP2  inv_p  TRIM2   TRIMB2  VDD
    XMIP1  inv_p  TRIM1   TRIMB1  VDD
    XMIP0  inv_p  TRIM0   TRIMB0  VDD
    DIP2   inv_p  VDD     VDD     VDD
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

# The supply risers stand between the DAC's outputs and the trim pins, whose
# risers run on to the macro's bottom edge.
draw::begin pippin_trim \
    {D0 D1 D2 D3 D4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIM_N TRA TRB
     VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4} \
    {VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRA TRB TRIM_N}
draw::rows $rows
draw::finish
