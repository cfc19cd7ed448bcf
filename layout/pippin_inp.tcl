#------------------------------------------------------------------------------
# pippin_inp.tcl  Magic layout of the constant-gm input stage
#------------------------------------------------------------------------------

drc off
units internal
snap internal
set scale [expr {round(1.0 / [magic::i2u 1])}]

proc internal {microns} {
    return [expr {round($microns * $::scale)}]
}

#------------------------------------------------------------------------------
# Drawing primitives
#------------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    paint $layer
}

# contact centred on a point, sized as the kit's helper needs it
proc via {kind x y} {
    set half [dict get {mcon 85 via1 130 via2 140 via3 160} $kind]
    set half [expr {round($half * $::scale / 1000.0)}]
    box values [expr {$x - $half}]i [expr {$y - $half}]i [expr {$x + $half}]i [expr {$y + $half}]i
    sky130::${kind}_draw
}

# bounding box of one layer inside a window of the edit cell
proc probe {layer x0 y0 x1 y1} {
    select clear
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

#------------------------------------------------------------------------------
# Device cells
#------------------------------------------------------------------------------
# Each kind is one cell holding one transistor, so that every placed copy is
# one device to LVS. Gate contacts are drawn on top only, which leaves the
# bottom free for the source and drain wires.

set kinds {
    pair_p  pfet_01v8_lvt  {w 8.5 l 17}
    shunt_p pfet_01v8_lvt  {w 4 l 1}
    tail_p  pfet_01v8_lvt  {w 8 l 2}
    pair_n  nfet_01v8_lvt  {w 1.6 l 20}
    sense_n nfet_01v8_lvt  {w 1.335 l 20}
    tail_n  nfet_01v8      {w 4 l 2}
}

set pins [dict create]
foreach {kind model size} $kinds {
    set cell pippin_inp_$kind
    cellname create $cell
    load $cell
    set base [sky130::sky130_fd_pr__${model}_defaults]
    sky130::sky130_fd_pr__${model}_draw \
        [dict merge $base $size {nf 1 guard 0 topc 1 botc 0}]

    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    set contact [expr {[string match p* $model] ? "pdiffc" : "ndiffc"}]
    dict set pins $kind box    [list $x0 $y0 $x1 $y1]
    dict set pins $kind left   [probe $contact $x0 $y0 0 $y1]
    dict set pins $kind right  [probe $contact 0 $y0 $x1 $y1]
    dict set pins $kind gate   [probe polycont $x0 $y0 $x1 $y1]
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------
# Each entry: instance, kind, gate, left and right diffusion. Rows are listed
# from the bottom up. The input pairs are split into halves with their Zener
# diode copies beside them. The P halves are placed ABBA in one row, the
# narrower N halves in two rows, crossed so that every N device has its
# centroid at the middle of the pair. Every row ends in dummies whose
# terminals all sit on the rail of their well.

set rows {
    tail_n VSS {
        DTN1   tail_n  VSS   VSS   VSS
        XMTN1  tail_n  INP_N VSS   SN
        XMTN2  tail_n  INP_N SN    VSS
        XMTN3  tail_n  INP_N VSS   SN
        XMTN4  tail_n  INP_N SN    VSS
        XMTN5  tail_n  INP_N VSS   SN
        XMBN   tail_n  INP_N INP_N VSS
        XMTN6  tail_n  INP_N VSS   SN
        XMTN7  tail_n  INP_N SN    VSS
        XMTN8  tail_n  INP_N VSS   SN
        XMTN9  tail_n  INP_N SN    VSS
        DTN2   tail_n  VSS   VSS   VSS
    }
    pair_n_low VSS {
        DPN1   pair_n  VSS   VSS   VSS
        XMSN_1 sense_n ZM    ZG    SN
        XMZN_1 pair_n  ZM    SN    ZM
        XMN1_1 pair_n  INP   SN    NDP
        XMN2_1 pair_n  INN   SN    NDN
        DPN2   pair_n  VSS   VSS   VSS
    }
    pair_n_high VSS {
        DPN3   pair_n  VSS   VSS   VSS
        XMN2_2 pair_n  INN   NDN   SN
        XMN1_2 pair_n  INP   NDP   SN
        XMZN_2 pair_n  ZM    ZM    SN
        XMSN_2 sense_n ZM    SN    ZG
        DPN4   pair_n  VSS   VSS   VSS
    }
    pair_p SP {
        DPP1   pair_p  SP    SP    SP
        XMZP_1 pair_p  ZM    ZM    SP
        XMP1_1 pair_p  INP   SP    PDP
        XMP2_1 pair_p  INN   SP    PDN
        XMP2_2 pair_p  INN   PDN   SP
        XMP1_2 pair_p  INP   PDP   SP
        XMZP_2 pair_p  ZM    SP    ZM
        DPP2   pair_p  SP    SP    SP
        XMSH   shunt_p ZG    SP    SN
    }
    tail_p VDD {
        DTP1   tail_p  VDD   VDD   VDD
        XMTP1  tail_p  INP_P VDD   SP
        XMTP2  tail_p  INP_P SP    VDD
        XMTP3  tail_p  INP_P VDD   SP
        XMTP4  tail_p  INP_P SP    VDD
        XMBP   tail_p  INP_P VDD   INP_P
        XMRP   tail_p  INP_P ZG    VDD
        XMTP5  tail_p  INP_P VDD   SP
        XMTP6  tail_p  INP_P SP    VDD
        XMTP7  tail_p  INP_P VDD   SP
        XMTP8  tail_p  INP_P SP    VDD
        DTP2   tail_p  VDD   VDD   VDD
        XMCL   tail_p  SP    ZG    VSS
    }
}

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
# Each row sits in its own guard ring, with the gate wires in a channel above
# it and the source and drain wires in a channel below it. Channels run in
# metal 2 and reach a bus of metal 3 risers on the left, one for each net.

set pitch      [internal 0.8]
set track      [internal 0.4]
set stub       [internal 0.23]
set landing    [internal 0.13]
set clearance  [internal 1.0]
set ring_gap   [internal 1.0]
set ring_side  [internal 1.5]
set region_gap [internal 3.0]
set device_gap [internal 1.0]
set riser_step [internal 1.0]
set riser      [internal 0.4]

set nets  {SN ZG SP ZM INP INN PDP PDN NDP NDN INP_P INP_N VDD VSS}
set ports {VDD VSS INP INN PDP PDN NDP NDN INP_P INP_N}

set ring_left 0
set bus_left  [expr {$ring_left - [internal 2.0] - ([llength $nets] - 1) * $riser_step}]
set riser_x   [dict create]
foreach net $nets {
    dict set riser_x $net [expr {$bus_left + [lsearch $nets $net] * $riser_step}]
}

cellname create pippin_inp
load pippin_inp

set tracks  {}
set stubs   [dict create]
set rings   {}
set cursor  0

proc add_stub {channel net x} {
    dict lappend ::stubs "$channel $net" $x
}

foreach {name rail devices} $rows {
    set gate_nets {}
    set side_nets {}
    foreach {instance kind gate left right} $devices {
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
        foreach net [list $left $right] {
            if {$net ni $side_nets} {lappend side_nets $net}
        }
    }

    # source and drain channel, nearest track first
    set ring_bottom $cursor
    set row_y [expr {$ring_bottom + $ring_gap + ([llength $side_nets] - 1) * $pitch + $clearance}]
    set side_y [dict create]
    foreach net $side_nets {
        dict set side_y $net [expr {$row_y - $clearance - [lsearch $side_nets $net] * $pitch}]
    }

    # devices
    set x [expr {$ring_left + $ring_side}]
    set row_top $row_y
    set gate_stubs {}
    foreach {instance kind gate left right} $devices {
        lassign [dict get $pins $kind box] bx0 by0 bx1 by1
        set origin_x [expr {$x - $bx0}]
        set origin_y [expr {$row_y - [lindex [dict get $pins $kind left] 1]}]
        box values 0 0 0 0
        getcell pippin_inp_$kind child 0 0 parent ${origin_x}i ${origin_y}i
        identify $instance
        set row_top [expr {max($row_top, $origin_y + $by1)}]
        set x [expr {$origin_x + $bx1 + $device_gap}]

        foreach side {left right} net [list $left $right] {
            lassign [dict get $pins $kind $side] cx0 cy0 cx1 cy1
            set center [expr {$origin_x + ($cx0 + $cx1) / 2}]
            set top [expr {$origin_y + $cy1}]
            set y [dict get $side_y $net]
            rect m1 [expr {$center - $stub / 2}] [expr {$y - $landing}] \
                    [expr {$center + $stub / 2}] $top
            via via1 $center $y
            add_stub "$name side" $net $center
        }
        lassign [dict get $pins $kind gate] gx0 gy0 gx1 gy1
        lappend gate_stubs $gate [expr {$origin_x + ($gx0 + $gx1) / 2}] [expr {$origin_y + $gy0}]
    }
    set ring_right [expr {$x - $device_gap + $ring_side}]

    # gate channel, nearest track first
    set gate_y [dict create]
    foreach net $gate_nets {
        dict set gate_y $net [expr {$row_top + $clearance + [lsearch $gate_nets $net] * $pitch}]
    }
    foreach {net center bottom} $gate_stubs {
        set y [dict get $gate_y $net]
        rect m1 [expr {$center - $stub / 2}] $bottom \
                [expr {$center + $stub / 2}] [expr {$y + $landing}]
        via via1 $center $y
        add_stub "$name gate" $net $center
    }
    set ring_top [expr {$row_top + $clearance + ([llength $gate_nets] - 1) * $pitch + $ring_gap}]

    foreach {channel table} [list "$name side" $side_y "$name gate" $gate_y] {
        dict for {net y} $table {
            lappend tracks $channel $net $y
        }
    }
    lappend rings $name $rail $ring_left $ring_bottom $ring_right $ring_top
    set cursor [expr {$ring_top + $region_gap}]
}

#------------------------------------------------------------------------------
# Guard rings
#------------------------------------------------------------------------------
# N rows get a substrate ring at VSS, P rows an n-well ring at the rail of
# their well. The ring is strapped in metal 1 all round, and its rail tracks
# land on it on both sides.

foreach {name rail x0 y0 x1 y1} $rings {
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    if {[string match *_p $name]} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    set half [internal 0.085]
    set metal [internal 0.115]
    set inset [internal 0.3]
    foreach {ax0 ay0 ax1 ay1} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        box values [expr {$ax0 + $inset}]i [expr {$ay0 - $half}]i [expr {$ax1 - $inset}]i [expr {$ay1 + $half}]i
        sky130::mcon_draw horz
        rect m1 [expr {$ax0 - $metal}] [expr {$ay0 - $metal}] [expr {$ax1 + $metal}] [expr {$ay1 + $metal}]
    }
    foreach {ax0 ay0 ax1 ay1} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        box values [expr {$ax0 - $half}]i [expr {$ay0 + $inset}]i [expr {$ax1 + $half}]i [expr {$ay1 - $inset}]i
        sky130::mcon_draw vert
        rect m1 [expr {$ax0 - $metal}] [expr {$ay0 - $metal}] [expr {$ax1 + $metal}] [expr {$ay1 + $metal}]
    }
    add_stub "$name side" $rail $x0
    add_stub "$name side" $rail $x1
    add_stub "$name gate" $rail $x0
    add_stub "$name gate" $rail $x1
}

#------------------------------------------------------------------------------
# Zener capacitor
#------------------------------------------------------------------------------
# The MIM sits left of the bus. Its bottom plate (SN) joins the outermost
# riser in metal 3, and its top plate (ZG) reaches the next one in metal 4.

set model sky130_fd_pr__cap_mim_m3_1
cellname create pippin_inp_cap
load pippin_inp_cap
sky130::${model}_draw [dict merge [sky130::${model}_defaults] {w 7 l 7}]
select top cell
lassign [box values] cx0 cy0 cx1 cy1
select clear
set plate [probe mimcapcontact $cx0 $cy0 $cx1 $cy1]

load pippin_inp
set at [lsearch -exact $rings pair_n_high]
set cap_y [lindex $rings [expr {$at + 3}]]
set cap_x [expr {$bus_left - $riser / 2 - [internal 2.0] - $cx1}]
box values 0 0 0 0
getcell pippin_inp_cap child 0 0 parent ${cap_x}i ${cap_y}i
identify XCZG

set sn_x [dict get $riser_x SN]
set zg_x [dict get $riser_x ZG]
rect m3 [expr {$cap_x + $cx1 - [internal 1.0]}] [expr {$cap_y - [internal 0.5]}] \
        [expr {$sn_x + $riser / 2}] [expr {$cap_y + [internal 0.5]}]
set strap_x [expr {$cap_x + ([lindex $plate 0] + [lindex $plate 2]) / 2}]
set strap_y [expr {$cap_y + $cy1 + [internal 1.0]}]
rect m4 [expr {$strap_x - $riser / 2}] [expr {$cap_y + [lindex $plate 3] - [internal 1.0]}] \
        [expr {$strap_x + $riser / 2}] [expr {$strap_y + $riser / 2}]
rect m4 [expr {$strap_x - $riser / 2}] [expr {$strap_y - $riser / 2}] \
        [expr {$zg_x + $riser / 2 + [internal 0.1]}] [expr {$strap_y + $riser / 2}]
via via3 $zg_x $strap_y
set extra [dict create SN [list $cap_y] ZG [list $strap_y]]

#------------------------------------------------------------------------------
# Tracks and risers
#------------------------------------------------------------------------------

set pad [internal 0.2]
set spans [dict create]
foreach {channel net y} $tracks {
    set xs [dict get $stubs "$channel $net"]
    set rx [dict get $riser_x $net]
    set left  [expr {min($rx, [tcl::mathfunc::min {*}$xs]) - $pad}]
    set right [expr {max($rx, [tcl::mathfunc::max {*}$xs]) + $pad}]
    rect m2 $left [expr {$y - $track / 2}] $right [expr {$y + $track / 2}]
    via via2 $rx $y
    dict lappend spans $net $y
}

# ring crossings of the rail tracks
foreach {name rail x0 y0 x1 y1} $rings {
    foreach {channel net y} $tracks {
        if {$net eq $rail && [string match "$name *" $channel]} {
            via via1 $x0 $y
            via via1 $x1 $y
        }
    }
}

dict for {net ys} $extra {
    dict lappend spans $net {*}$ys
}

set number 0
foreach net $nets {
    set ys [dict get $spans $net]
    set x  [dict get $riser_x $net]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - $pad}]
    set y1 [expr {max([tcl::mathfunc::max {*}$ys] + $pad, $y0 + [internal 1.0])}]
    rect m3 [expr {$x - $riser / 2}] $y0 [expr {$x + $riser / 2}] $y1
}

#------------------------------------------------------------------------------
# Labels and ports
#------------------------------------------------------------------------------

set inner [lmap net $nets {if {$net in $ports} continue; set net}]
foreach net [concat $ports $inner] {
    set ys [dict get $spans $net]
    set x  [dict get $riser_x $net]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + $pad}]
    box values [expr {$x - $riser / 2}]i [expr {$y1 - $riser}]i [expr {$x + $riser / 2}]i ${y1}i
    label $net c metal3
    if {$net in $ports} {
        port make [incr number]
    }
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

file mkdir build/gds
gds write build/gds/pippin_inp.gds
quit -noprompt
