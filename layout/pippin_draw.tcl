#------------------------------------------------------------------------------
# pippin_draw.tcl  drawing procedures shared by the block layouts
#------------------------------------------------------------------------------
# A block is drawn as rows of single-device cells, each row in its own guard
# ring, with one metal 2 channel above the row and one below it. Every
# channel reaches a bus of metal 3 risers on the left, one riser a net. MIM
# capacitors stand in a column left of the bus, strapped in metal 4, or in
# a grid above the rows.

namespace eval draw {
    variable scale  1
    variable pins   [dict create]
    variable top    ""
    variable nets   {}
    variable ports  {}
    variable riser_x [dict create]
    variable bus_left 0
    variable tracks {}
    variable stubs  [dict create]
    variable rings  {}
    variable extra  [dict create]
    variable cursor 0
    variable cap_cursor ""
}

proc draw::um {microns} {
    variable scale
    return [expr {round($microns * $scale)}]
}

#------------------------------------------------------------------------------
# Primitives
#------------------------------------------------------------------------------

proc draw::rect {layer x0 y0 x1 y1} {
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    paint $layer
}

# contact centred on a point, sized as the kit's helper needs it
proc draw::via {kind x y} {
    set half [um [expr {[dict get {mcon 85 via1 130 via2 140 via3 160} $kind] / 1000.0}]]
    box values [expr {$x - $half}]i [expr {$y - $half}]i [expr {$x + $half}]i [expr {$y + $half}]i
    sky130::${kind}_draw
}

# bounding box of one layer inside a window of the edit cell
proc draw::probe {layer x0 y0 x1 y1} {
    select clear
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

proc draw::centre {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

#------------------------------------------------------------------------------
# Device cells
#------------------------------------------------------------------------------
# Each kind is one cell holding one device, so that every placed copy is one
# device to LVS. A transistor has its gate contact on top only, which leaves
# the bottom free for the source and drain wires. A resistor stands upright
# with its first terminal on top. Each pin is wired to the channel above the
# row (up) or below it (down).

proc draw::kinds {prefix kinds} {
    variable pins
    drc off
    units internal
    snap internal
    set ::draw::scale [expr {round(1.0 / [magic::i2u 1])}]

    foreach {kind model size} $kinds {
        set cell ${prefix}_$kind
        cellname create $cell
        load $cell
        set device sky130_fd_pr__$model
        set base [sky130::${device}_defaults]
        if {[string match *fet* $model]} {
            sky130::${device}_draw [dict merge $base $size {nf 1 guard 0 topc 1 botc 0}]
        } elseif {[string match res_* $model]} {
            sky130::${device}_draw [dict merge $base $size {nx 1 guard 0}]
        } else {
            sky130::${device}_draw [dict merge $base $size {nx 1 ny 1}]
        }

        select top cell
        lassign [box values] x0 y0 x1 y1
        select clear
        dict set pins $kind cell  $cell
        dict set pins $kind box   [list $x0 $y0 $x1 $y1]
        dict set pins $kind model $model
        if {[string match *fet* $model]} {
            set contact [expr {[string match p* $model] ? "pdiffc" : "ndiffc"}]
            set left [probe $contact $x0 $y0 0 $y1]
            dict set pins $kind order  {gate left right}
            dict set pins $kind up     {gate}
            dict set pins $kind anchor $left
            dict set pins $kind gate   [probe polycont $x0 $y0 $x1 $y1]
            set right [probe $contact 0 $y0 $x1 $y1]
            dict set pins $kind left   $left
            dict set pins $kind right  $right

            # Short devices have their contacts too close for a via landing
            # beside the other contact's wire, so each via steps outward.
            set pitch [expr {[lindex [centre $right] 0] - [lindex [centre $left] 0]}]
            set step [expr {$pitch < [um 1.0] ? [um 0.25] : 0}]
            dict set pins $kind shift [dict create gate 0 left [expr {-$step}] right $step]
        } elseif {[string match res_* $model]} {
            set bottom [probe metal1 $x0 $y0 $x1 0]
            dict set pins $kind order  {top bottom}
            dict set pins $kind up     {top}
            dict set pins $kind anchor $bottom
            dict set pins $kind shift  [dict create top 0 bottom 0]
            dict set pins $kind top    [probe metal1 $x0 0 $x1 $y1]
            dict set pins $kind bottom $bottom
        } else {
            # the generator's bottom plate reaches metal 4 through a via 3
            # column at the right edge
            dict set pins $kind order  {top bottom}
            dict set pins $kind plate  [probe mimcapcontact $x0 $y0 $x1 $y1]
            dict set pins $kind strip  [probe via3 $x0 $y0 $x1 $y1]
        }
    }
}

proc draw::is_p {kind} {
    variable pins
    return [string match p* [dict get $pins $kind model]]
}

#------------------------------------------------------------------------------
# Top cell and riser bus
#------------------------------------------------------------------------------

proc draw::begin {cell net_list port_list} {
    variable top      $cell
    variable nets     $net_list
    variable ports    $port_list
    variable riser_x
    variable bus_left
    set step [um 1.0]
    set bus_left [expr {- [um 2.0] - ([llength $nets] - 1) * $step}]
    foreach net $nets {
        dict set riser_x $net [expr {$bus_left + [lsearch $nets $net] * $step}]
    }
    cellname create $cell
    load $cell
}

proc draw::add_stub {channel net x} {
    variable stubs
    dict lappend stubs "$channel $net" $x
}

proc draw::check_net {net where} {
    variable nets
    if {$net ni $nets} {
        error "draw: net $net of $where has no riser"
    }
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------
# Each row entry: name, rail of its ring, then one device a line as instance,
# kind and the nets of the kind's pins. Rows are drawn from the bottom up. A
# row of P devices gets an n-well ring at its rail, any other row a
# substrate ring at its rail.

proc draw::rows {rows} {
    variable pins
    variable tracks
    variable rings
    variable cursor

    set pitch      [um 0.8]
    set stub       [um 0.23]
    set landing    [um 0.13]
    set clearance  [um 1.0]
    set ring_gap   [um 1.0]
    set ring_side  [um 1.5]
    set region_gap [um 3.0]
    set device_gap [um 1.0]

    foreach {name rail devices} $rows {
        set entries {}
        foreach line [split $devices \n] {
            set line [string trim $line]
            if {$line eq ""} continue
            set kind [lindex $line 1]
            if {![dict exists $pins $kind]} {
                error "draw: row $name has an unknown kind $kind"
            }
            if {[llength $line] != 2 + [llength [dict get $pins $kind order]]} {
                error "draw: row $name, $line: wrong number of nets"
            }
            lappend entries $line
        }

        # channel nets in order of first use, the rail always present
        set gate_nets {}
        set side_nets {}
        foreach entry $entries {
            set kind [lindex $entry 1]
            foreach pin [dict get $pins $kind order] net [lrange $entry 2 end] {
                check_net $net "$name [lindex $entry 0]"
                if {$pin in [dict get $pins $kind up]} {
                    if {$net ni $gate_nets} {lappend gate_nets $net}
                } elseif {$net ni $side_nets} {
                    lappend side_nets $net
                }
            }
        }
        check_net $rail "ring $name"
        if {$rail ni $gate_nets} {lappend gate_nets $rail}
        if {$rail ni $side_nets} {lappend side_nets $rail}

        # lower channel, nearest track first
        set ring_bottom $cursor
        set row_y [expr {$ring_bottom + $ring_gap + ([llength $side_nets] - 1) * $pitch + $clearance}]
        set side_y [dict create]
        foreach net $side_nets {
            dict set side_y $net [expr {$row_y - $clearance - [lsearch $side_nets $net] * $pitch}]
        }

        # devices
        set x $ring_side
        set row_top $row_y
        set up_stubs {}
        set p_row 0
        foreach entry $entries {
            set instance [lindex $entry 0]
            set kind     [lindex $entry 1]
            if {[is_p $kind]} {set p_row 1}
            lassign [dict get $pins $kind box] bx0 by0 bx1 by1
            set origin_x [expr {$x - $bx0}]
            set origin_y [expr {$row_y - [lindex [dict get $pins $kind anchor] 1]}]
            box values 0 0 0 0
            getcell [dict get $pins $kind cell] child 0 0 parent ${origin_x}i ${origin_y}i
            identify $instance
            set row_top [expr {max($row_top, $origin_y + $by1)}]
            set x [expr {$origin_x + $bx1 + $device_gap}]

            foreach pin [dict get $pins $kind order] net [lrange $entry 2 end] {
                lassign [dict get $pins $kind $pin] cx0 cy0 cx1 cy1
                set center [expr {$origin_x + ($cx0 + $cx1) / 2}]
                if {$pin in [dict get $pins $kind up]} {
                    lappend up_stubs $net $center [expr {$origin_y + $cy0}]
                    continue
                }
                set y [dict get $side_y $net]
                set via_x [expr {$center + [dict get $pins $kind shift $pin]}]
                rect m1 [expr {$center - $stub / 2}] [expr {$y - $landing}] \
                        [expr {$center + $stub / 2}] [expr {$origin_y + $cy1}]
                rect m1 [expr {min($center, $via_x) - $stub / 2}] [expr {$y - $landing}] \
                        [expr {max($center, $via_x) + $stub / 2}] [expr {$y + $landing}]
                via via1 $via_x $y
                add_stub "$name side" $net $via_x
            }
        }
        set ring_right [expr {$x - $device_gap + $ring_side}]

        # upper channel, nearest track first
        set gate_y [dict create]
        foreach net $gate_nets {
            dict set gate_y $net [expr {$row_top + $clearance + [lsearch $gate_nets $net] * $pitch}]
        }
        foreach {net center bottom} $up_stubs {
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
        lappend rings $name $rail $p_row 0 $ring_bottom $ring_right $ring_top
        ring $name $rail $p_row 0 $ring_bottom $ring_right $ring_top
        set cursor [expr {$ring_top + $region_gap}]
    }
}

# bottom edge of a drawn row's ring, for placing capacitors beside it
proc draw::ring_bottom {name} {
    variable rings
    foreach {ring rail p_row x0 y0 x1 y1} $rings {
        if {$ring eq $name} {return $y0}
    }
    error "draw: no row $name"
}

#------------------------------------------------------------------------------
# Guard rings
#------------------------------------------------------------------------------
# The ring is strapped in metal 1 all round, and its rail tracks land on it
# on both sides.

proc draw::ring {name rail p_row x0 y0 x1 y1} {
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    if {$p_row} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    set half  [um 0.085]
    set metal [um 0.115]
    set inset [um 0.3]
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
    foreach channel {side gate} {
        add_stub "$name $channel" $rail $x0
        add_stub "$name $channel" $rail $x1
    }
}

#------------------------------------------------------------------------------
# Capacitor column
#------------------------------------------------------------------------------
# Capacitors are stacked upward from the bottom of a row's ring, one a line
# as instance, kind, top plate net and bottom plate net. The bottom plate's
# strap leaves the generator's via 3 column level with the capacitor's
# middle, and the top plate's strap rises above the capacitor, so the two
# never cross.

proc draw::caps {row column} {
    variable pins
    variable riser_x
    variable bus_left
    variable extra
    variable cap_cursor
    set riser [um 0.4]
    set gap   [um 3.0]

    if {$cap_cursor eq ""} {set cap_cursor [ring_bottom $row]}
    foreach line [split $column \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        lassign $line instance kind top bottom
        check_net $top "capacitor $instance"
        check_net $bottom "capacitor $instance"
        lassign [dict get $pins $kind box] cx0 cy0 cx1 cy1
        set cap_x [expr {$bus_left - $riser / 2 - [um 2.0] - $cx1}]
        set cap_y [expr {$cap_cursor - $cy0}]
        box values 0 0 0 0
        getcell [dict get $pins $kind cell] child 0 0 parent ${cap_x}i ${cap_y}i
        identify $instance

        # bottom plate
        lassign [dict get $pins $kind strip] sx0 sy0 sx1 sy1
        set bottom_x [dict get $riser_x $bottom]
        set bottom_y $cap_y
        rect m4 [expr {$cap_x + $sx0 - [um 0.03]}] [expr {$bottom_y - $riser / 2}] \
                [expr {$bottom_x + $riser / 2 + [um 0.1]}] [expr {$bottom_y + $riser / 2}]
        via via3 $bottom_x $bottom_y

        # top plate
        lassign [dict get $pins $kind plate] px0 py0 px1 py1
        set top_x [dict get $riser_x $top]
        set strap_x [expr {$cap_x + ($px0 + $px1) / 2}]
        set strap_y [expr {$cap_y + $cy1 + [um 1.0]}]
        rect m4 [expr {$strap_x - $riser / 2}] [expr {$cap_y + $py1 - [um 1.0]}] \
                [expr {$strap_x + $riser / 2}] [expr {$strap_y + $riser / 2}]
        rect m4 [expr {$strap_x - $riser / 2}] [expr {$strap_y - $riser / 2}] \
                [expr {$top_x + $riser / 2 + [um 0.1]}] [expr {$strap_y + $riser / 2}]
        via via3 $top_x $strap_y

        dict lappend extra $bottom $bottom_y
        dict lappend extra $top $strap_y
        set cap_cursor [expr {$strap_y + $gap}]
    }
}

#------------------------------------------------------------------------------
# Capacitor grid
#------------------------------------------------------------------------------
# Capacitors are placed above the last row in a grid of the given number of
# columns, filled row by row from the bottom left, one a line as instance,
# kind, top plate net and bottom plate net. Every grid row has a channel
# of metal 2 tracks below it that reaches the bus. Both plates drop into it
# in metal 4, the top plate from its middle and the bottom plate from the
# generator's via 3 column, and land on their tracks through a via 3 and
# via 2 stack. The drops cross the other tracks one layer apart, so a grid
# row may mix nets freely.

# via 3 over via 2, on a metal 3 pad large enough for its minimum area
proc draw::stack {x y half} {
    via via3 $x $y
    via via2 $x $y
    rect m3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw::grid {columns units} {
    variable pins
    variable tracks
    variable cursor
    set pitch  [um 0.8]
    set drop   [um 0.4]
    set pad     [um 0.25]
    set margin  [um 2.0]
    set overlap [um 1.0]
    set gap     [um 2.0]

    set placed {}
    foreach line [split $units \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        lassign $line instance kind top bottom
        check_net $top "capacitor $instance"
        check_net $bottom "capacitor $instance"
        lappend placed $line
    }

    # column widths and row heights from the largest unit in each
    set widths  [lrepeat $columns 0]
    set heights {}
    set index 0
    foreach line $placed {
        set column [expr {$index % $columns}]
        set row    [expr {$index / $columns}]
        lassign [dict get $pins [lindex $line 1] box] cx0 cy0 cx1 cy1
        lset widths $column [expr {max([lindex $widths $column], $cx1 - $cx0)}]
        if {$row >= [llength $heights]} {lappend heights 0}
        lset heights $row [expr {max([lindex $heights $row], $cy1 - $cy0)}]
        incr index
    }
    set column_x {}
    set x 0
    foreach width $widths {
        lappend column_x $x
        set x [expr {$x + $width + $gap}]
    }

    for {set row 0} {$row < [llength $heights]} {incr row} {
        set members [lrange $placed [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]

        # Channel below the grid row, one track a net. The via stacks keep
        # 2 um from every plate, because metal 3 must clear a MIM's bottom
        # plate by 1.2 um and its top plate by 1.34 um.
        set channel_nets {}
        foreach line $members {
            foreach net [lrange $line 2 3] {
                if {$net ni $channel_nets} {lappend channel_nets $net}
            }
        }
        set track_y [dict create]
        foreach net $channel_nets {
            dict set track_y $net [expr {$cursor + $margin + [lsearch $channel_nets $net] * $pitch}]
        }
        set base [expr {$cursor + 2 * $margin + ([llength $channel_nets] - 1) * $pitch}]

        set column 0
        foreach line $members {
            lassign $line instance kind top bottom
            lassign [dict get $pins $kind box] cx0 cy0 cx1 cy1
            set cap_x [expr {[lindex $column_x $column] - $cx0}]
            set cap_y [expr {$base - $cy0}]
            box values 0 0 0 0
            getcell [dict get $pins $kind cell] child 0 0 parent ${cap_x}i ${cap_y}i
            identify $instance

            # top plate drop
            lassign [dict get $pins $kind plate] px0 py0 px1 py1
            set drop_x [expr {$cap_x + ($px0 + $px1) / 2}]
            set y [dict get $track_y $top]
            rect m4 [expr {$drop_x - $drop / 2}] [expr {$y - $drop / 2}] \
                    [expr {$drop_x + $drop / 2}] [expr {$cap_y + $py0 + $overlap}]
            stack $drop_x $y $pad
            add_stub "grid $row" $top $drop_x

            # bottom plate drop
            lassign [dict get $pins $kind strip] sx0 sy0 sx1 sy1
            set drop_x [expr {$cap_x + ($sx0 + $sx1) / 2}]
            set y [dict get $track_y $bottom]
            rect m4 [expr {$cap_x + $sx0 - [um 0.03]}] [expr {$y - $drop / 2}] \
                    [expr {$cap_x + $sx1 + [um 0.03]}] [expr {$cap_y + $sy0 + $overlap}]
            stack $drop_x $y $pad
            add_stub "grid $row" $bottom $drop_x
            incr column
        }

        dict for {net y} $track_y {
            lappend tracks "grid $row" $net $y
        }
        set cursor [expr {$base + [lindex $heights $row]}]
    }
}

#------------------------------------------------------------------------------
# Tracks, risers, labels and output
#------------------------------------------------------------------------------

proc draw::finish {} {
    variable top
    variable nets
    variable ports
    variable riser_x
    variable tracks
    variable stubs
    variable rings
    variable extra
    set track [um 0.4]
    set riser [um 0.4]
    set pad   [um 0.2]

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
    foreach {name rail p_row x0 y0 x1 y1} $rings {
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
    foreach net $nets {
        if {![dict exists $spans $net]} {
            error "draw: net $net is drawn nowhere"
        }
        set ys [dict get $spans $net]
        set x  [dict get $riser_x $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $pad}]
        set y1 [expr {max([tcl::mathfunc::max {*}$ys] + $pad, $y0 + [um 1.0])}]
        rect m3 [expr {$x - $riser / 2}] $y0 [expr {$x + $riser / 2}] $y1
    }

    # ports in the order of the subcircuit line, then plain labels
    set number 0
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

    file mkdir build/gds
    gds write build/gds/$top.gds
    quit -noprompt
}
