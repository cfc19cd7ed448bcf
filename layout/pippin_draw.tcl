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
    variable thick  0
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
            if {[string match *g5v0d10v5 $model]} {set contact mv$contact}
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

proc draw::rows {rows {hold ""}} {
    variable pins
    variable tracks
    variable rings
    variable cursor
    variable hold_pin

    set pitch      [um 0.8]
    set stub       [um 0.23]
    set landing    [um 0.13]
    set clearance  [um 1.0]
    set ring_gap   [um 1.0]
    set ring_side  [um 1.5]
    set region_gap [um 3.0]
    set device_gap [um 1.0]
    if {$hold ne ""} {set hold_pin {}}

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
                if {$net eq $hold} continue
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
                set via_x [expr {$center + [dict get $pins $kind shift $pin]}]
                if {$net eq $hold} {
                    set y [expr {$origin_y + ($cy0 + $cy1) / 2}]
                    hold_landing $center $via_x $y
                    continue
                }
                set y [dict get $side_y $net]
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
    if {$hold ne "" && $hold_pin eq ""} {
        error "draw: no pin on $hold in the rows"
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
    variable thick
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    set voltage [expr {$thick ? "mv" : ""}]
    if {$p_row} {
        sky130::${voltage}nwell_draw
    } else {
        sky130::${voltage}subconn_guard_draw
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

# capacitor lines of a column or grid, each as instance, kind, top, bottom
proc draw::capacitor_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        lassign $line instance kind top bottom
        check_net $top "capacitor $instance"
        check_net $bottom "capacitor $instance"
        lappend lines $line
    }
    return $lines
}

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
    foreach line [capacitor_lines $column] {
        lassign $line instance kind top bottom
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

    set placed [capacitor_lines $units]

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

#------------------------------------------------------------------------------
# Top cell
#------------------------------------------------------------------------------
# The macro's top cell places the leaves' layouts, read from their GDS, and
# joins their ports. Every port is a metal 3 riser in the leaf's bus, so a
# join extends each riser along its own x to a track, steps up through via 3
# and via 4, and runs in metal 5, which no leaf uses. Supplies run on wider
# metal 5 straps fed from metal 4 spines in the left margin. The checks
# below refuse any shape that would touch a leaf's own metal or another
# net's.

namespace eval draw {
    variable leaves  [dict create]
    variable placed  [dict create]
    variable shapes  {}
    variable outline {}
    variable spine   [dict create]
    variable vias    {}
    variable straps  {}
    variable pins_drawn {}
    variable conflicts  {}
}

# rule sizes of the joins, in um
namespace eval draw::rule {
    variable m5_width   1.6
    variable m5_space   1.6
    variable m4_space   0.3
    variable m3_space   0.3
    variable riser      0.4
    variable via4_pad   1.18
    variable via3_pad   0.32
    variable track      3.2
    variable edge       1.6
}

proc draw::rule {name} {
    return [um [set ::draw::rule::$name]]
}

# Each leaf's GDS is read, and its bounding box, its ports' labels and a flat
# copy for probing its metal are kept.
proc draw::leaves {instances} {
    variable leaves
    drc off
    units internal
    snap internal
    set ::draw::scale [expr {round(1.0 / [magic::i2u 1])}]

    foreach {instance cell} $instances {
        gds read build/gds/$cell.gds
        load $cell
        select top cell
        set bbox [box values]
        set ports [dict create]
        set number [port first]
        while {$number ne "" && $number >= 0} {
            set name [port $number name]
            findlabel $name
            dict set ports $name [box values]
            set number [port $number next]
        }
        select clear
        flatten ${cell}_flat
        dict set leaves $instance [dict create cell $cell bbox $bbox ports $ports flat ${cell}_flat]
    }
}

# layer shapes of a leaf inside a window given in the leaf's coordinates
proc draw::leaf_has {instance layer x0 y0 x1 y1} {
    variable leaves
    load [dict get $leaves $instance flat]
    select clear
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    select area $layer
    set found [lindex [what -list] 0]
    set extent [select bbox]
    select clear
    return [expr {[llength $found] ? $extent : ""}]
}

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------
# A plan is a leaf instance, or {row GAP {plans}} placed left to right with
# their bottoms aligned, or {column GAP {plans}} placed bottom to top with
# their left edges aligned, where {right PLAN} stands against the right
# edge instead. Sizes come from the leaves' bounding boxes only.

proc draw::plan_size {plan} {
    variable leaves
    if {[llength $plan] == 2} {
        return [plan_size [lindex $plan 1]]
    }
    if {[llength $plan] == 1} {
        lassign [dict get $leaves $plan bbox] x0 y0 x1 y1
        return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    }
    lassign $plan kind gap children
    set gap [um $gap]
    set width 0
    set height 0
    set count 0
    foreach child $children {
        lassign [plan_size $child] w h
        if {$kind eq "row"} {
            set width [expr {$width + $w}]
            set height [expr {max($height, $h)}]
        } else {
            set width [expr {max($width, $w)}]
            set height [expr {$height + $h}]
        }
        incr count
    }
    if {$kind eq "row"} {
        set width [expr {$width + ($count - 1) * $gap}]
    } else {
        set height [expr {$height + ($count - 1) * $gap}]
    }
    return [list $width $height]
}

proc draw::plan_place {plan x y} {
    variable leaves
    variable placed
    if {[llength $plan] == 1} {
        lassign [dict get $leaves $plan bbox] x0 y0 x1 y1
        set origin_x [expr {$x - $x0}]
        set origin_y [expr {$y - $y0}]
        box values 0 0 0 0
        getcell [dict get $leaves $plan cell] child 0 0 parent ${origin_x}i ${origin_y}i
        identify $plan
        dict set placed $plan [list $origin_x $origin_y]
        return
    }
    lassign $plan kind gap children
    set gap [um $gap]
    lassign [plan_size $plan] width height
    foreach child $children {
        lassign [plan_size $child] w h
        if {[llength $child] == 2} {
            # {right PLAN} in a column stands against the column's right edge
            plan_place [lindex $child 1] [expr {$x + $width - $w}] $y
        } else {
            plan_place $child $x $y
        }
        if {$kind eq "row"} {
            set x [expr {$x + $w + $gap}]
        } else {
            set y [expr {$y + $h + $gap}]
        }
    }
}

# bounding box of a placed leaf in the top cell
proc draw::placed_box {instance} {
    variable leaves
    variable placed
    lassign [dict get $leaves $instance bbox] x0 y0 x1 y1
    lassign [dict get $placed $instance] ox oy
    return [list [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]]
}

# The outline leaves a margin on each side: the supply spines on the left,
# the pins' straps elsewhere.
proc draw::floorplan {cell plan margins} {
    variable top $cell
    variable outline
    lassign $margins left bottom right top_margin
    cellname create $cell
    load $cell
    plan_place $plan [um $left] [um $bottom]
    lassign [plan_size $plan] width height
    set outline [list 0 0 [expr {[um $left] + $width + [um $right]}] \
                          [expr {[um $bottom] + $height + [um $top_margin]}]]
}

#------------------------------------------------------------------------------
# Ports and tracks
#------------------------------------------------------------------------------

# riser of a port in the top cell: x, label top, and the riser's extent
proc draw::port_riser {ref} {
    variable leaves
    variable placed
    lassign [split $ref .] instance name
    if {![dict exists $leaves $instance ports $name]} {
        error "draw: $instance has no port $name"
    }
    lassign [dict get $leaves $instance ports $name] lx0 ly0 lx1 ly1
    set x [expr {($lx0 + $lx1) / 2}]
    lassign [dict get $leaves $instance bbox] bx0 by0 bx1 by1
    set span [leaf_has $instance metal3 [expr {$x - [um 0.05]}] $by0 [expr {$x + [um 0.05]}] $by1]
    if {$span eq ""} {
        error "draw: port $ref has no metal 3 riser"
    }
    lassign $span sx0 sy0 sx1 sy1
    lassign [dict get $placed $instance] ox oy
    return [list [expr {$ox + $x}] [expr {$oy + $sy0}] [expr {$oy + $sy1}] \
                 [expr {$oy + ($ly0 + $ly1) / 2}]]
}

# A track is {port INSTANCE.PORT ?k?}, {above INSTANCE ?k?},
# {below INSTANCE ?k?}, {top ?k?} or {bottom ?k?}, k counting tracks away
# from the reference.
proc draw::track_y {spec} {
    variable outline
    lassign $spec kind ref k
    if {$kind in {top bottom}} {set k $ref}
    if {$k eq ""} {set k 0}
    set pitch [expr {$k * [rule track]}]
    set edge [rule edge]
    switch -- $kind {
        port {
            return [expr {[lindex [port_riser $ref] 3] + $pitch}]
        }
        above {
            return [expr {[lindex [placed_box $ref] 3] + $edge + $pitch}]
        }
        below {
            return [expr {[lindex [placed_box $ref] 1] - $edge - $pitch}]
        }
        top {
            return [expr {[lindex $outline 3] - $edge - $pitch}]
        }
        bottom {
            return [expr {[lindex $outline 1] + $edge + $pitch}]
        }
    }
    error "draw: unknown track $spec"
}

#------------------------------------------------------------------------------
# Checked shapes
#------------------------------------------------------------------------------
# Every shape drawn here is kept with its net. A shape may not come within
# its layer's spacing of another net's shape, and a metal 3 or metal 4 shape
# may not touch a leaf's own metal unless it lies on the port's own riser.

proc draw::overlaps {a b space} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 < $bx1 + $space && $bx0 < $ax1 + $space &&
                  $ay0 < $by1 + $space && $by0 < $ay1 + $space}]
}

proc draw::check_leaves {net layer box own} {
    variable leaves
    variable placed
    set space [rule [dict get {metal3 m3_space metal4 m4_space} $layer]]
    dict for {instance data} $leaves {
        # a riser's own column holds no other metal 3 of its leaf
        if {$instance eq $own && $layer eq "metal3"} continue
        set bbox [placed_box $instance]
        if {![overlaps $box $bbox $space]} continue
        lassign [dict get $placed $instance] ox oy
        lassign $box x0 y0 x1 y1
        set window [list [expr {$x0 - $space - $ox}] [expr {$y0 - $space - $oy}] \
                         [expr {$x1 + $space - $ox}] [expr {$y1 + $space - $oy}]]
        if {[leaf_has $instance $layer {*}$window] ne ""} {
            lappend ::draw::conflicts "$net's $layer at [microns $box] meets metal of $instance"
        }
    }
}

proc draw::microns {box} {
    variable scale
    return [lmap v $box {expr {$v / double($scale)}}]
}

proc draw::shape {net layer x0 y0 x1 y1 {own ""}} {
    variable shapes
    variable top
    set box [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
                  [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    set space [rule [dict get {metal3 m3_space metal4 m4_space metal5 m5_space} $layer]]
    foreach {other other_layer other_box} $shapes {
        if {$other ne $net && $other_layer eq $layer && [overlaps $box $other_box $space]} {
            lappend ::draw::conflicts "$net's $layer at [microns $box] meets $other"
        }
    }
    if {$layer ne "metal5"} {
        check_leaves $net $layer $box $own
    }
    lappend shapes $net $layer $box
}

#------------------------------------------------------------------------------
# Joins
#------------------------------------------------------------------------------

# Metal 3 runs from a riser to y, where a via 3 column and a via 4 pad
# stack up to metal 5. A taller pad holds more cuts, for the supplies.
proc draw::landing {net ref y {height ""}} {
    variable vias
    lassign [port_riser $ref] x r0 r1
    set instance [lindex [split $ref .] 0]
    if {$height eq ""} {set height [rule via4_pad]}
    set half [expr {[rule riser] / 2}]
    set pad  [expr {[rule via4_pad] / 2}]
    set low  [expr {$y - $height / 2}]
    set high [expr {$y + $height / 2}]
    if {$high > $r1} {
        shape $net metal3 [expr {$x - $half}] [expr {$r1 - $half}] [expr {$x + $half}] $high $instance
    }
    if {$low < $r0} {
        shape $net metal3 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$r0 + $half}] $instance
    }
    shape $net metal4 [expr {$x - $pad}] $low [expr {$x + $pad}] $high $instance
    set cut [expr {[rule via3_pad] / 2}]
    lappend vias via3 [list [expr {$x - $cut}] [expr {$low + [um 0.1]}] \
                            [expr {$x + $cut}] [expr {$high - [um 0.1]}]]
    # a pad as tall as its strap keeps its cuts inside the metal 5 enclosure
    set inset [expr {$height > [rule via4_pad] ? [um 0.12] : 0}]
    lappend vias via4 [list [expr {$x - $pad}] [expr {$low + $inset}] \
                            [expr {$x + $pad}] [expr {$high - $inset}]]
    return $x
}

# A strap is one or two segments, each a track and the ports that it joins.
proc draw::strap {net segments} {
    variable straps
    set width [rule m5_width]
    set reach [expr {[rule via4_pad] / 2 + [um 0.31]}]
    if {[llength $segments] > 4} {
        error "draw: $net has more than two segments"
    }
    foreach {track refs} $segments {
        set y [track_y $track]
        set xs [lmap ref $refs {landing $net $ref $y}]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
        shape $net metal5 $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
        lappend straps $net [microns [list $x0 $y $x1 $y]] $refs
    }
}

#------------------------------------------------------------------------------
# Supplies
#------------------------------------------------------------------------------
# Each supply has a metal 4 spine in the left margin, VDD at the edge and VSS
# inside it, and metal 5 straps from the left edge across its spine to the
# leaves' supply risers, each landing on a column of cuts as tall as the
# strap is wide. The first strap of each carries its pin at the left edge.

proc draw::supply {net width segments} {
    variable outline
    variable vias
    variable spine
    variable straps
    set width [um $width]
    set space [rule m5_space]
    if {$net eq "VDD"} {
        set sx0 0
    } else {
        set sx0 [expr {$width + $space}]
    }
    set sx1 [expr {$sx0 + $width}]
    set ys {}
    foreach {track refs} $segments {
        set y [track_y $track]
        set xs [lmap ref $refs {landing $net $ref $y $width}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + [rule via4_pad] / 2 + [um 0.31]}]
        shape $net metal5 0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
        lappend vias via4 [list [expr {$sx0 + [um 0.12]}] [expr {$y - $width / 2 + [um 0.12]}] \
                                [expr {$sx1 - [um 0.12]}] [expr {$y + $width / 2 - [um 0.12]}]]
        lappend straps $net [microns [list 0 $y $x1 $y]] $refs
        lappend ys $y
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - $width / 2}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + $width / 2}]
    shape $net metal4 $sx0 $y0 $sx1 $y1
    set first [lindex $ys 0]
    dict set spine $net [list 0 [expr {$first - $width / 2}] $width [expr {$first + $width / 2}]]
}

#------------------------------------------------------------------------------
# Pins
#------------------------------------------------------------------------------
# A pin on the bottom edge extends its riser in metal 3 to the edge. A pin
# on the left or right edge lands on its riser and runs in metal 5 to the
# edge. A supply's pin is the end of its first strap.

proc draw::pin {net edge {ref ""} {track ""}} {
    variable outline
    variable pins_drawn
    lassign $outline ox0 oy0 ox1 oy1
    set width [rule m5_width]
    set tag [um 1.0]
    if {$ref eq ""} {
        lappend pins_drawn $net metal5 [supply_pin_box $net] $edge
        return
    }
    if {$edge eq "bottom"} {
        lassign [port_riser $ref] x r0 r1
        set half [expr {[rule riser] / 2}]
        set instance [lindex [split $ref .] 0]
        shape $net metal3 [expr {$x - $half}] $oy0 [expr {$x + $half}] [expr {$r0 + $half}] $instance
        lappend pins_drawn $net metal3 \
            [list [expr {$x - $half}] $oy0 [expr {$x + $half}] [expr {$oy0 + $tag}]] $edge
        return
    }
    set y [track_y $track]
    set x [landing $net $ref $y]
    set reach [expr {[rule via4_pad] / 2 + [um 0.31]}]
    set low  [expr {$y - $width / 2}]
    set high [expr {$y + $width / 2}]
    if {$edge eq "left"} {
        shape $net metal5 $ox0 $low [expr {$x + $reach}] $high
        set box [list $ox0 $low [expr {$ox0 + $width}] $high]
    } else {
        shape $net metal5 [expr {$x - $reach}] $low $ox1 $high
        set box [list [expr {$ox1 - $width}] $low $ox1 $high]
    }
    lappend pins_drawn $net metal5 $box $edge
}

# a square of a supply's first strap at the left edge
proc draw::supply_pin_box {net} {
    variable spine
    return [dict get $spine $net]
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

proc draw::top_finish {} {
    variable shapes
    variable vias
    variable top
    variable pins_drawn
    variable outline
    variable conflicts
    if {[llength $conflicts]} {
        error "draw: the floorplan does not fit its straps:\n[join $conflicts \n]"
    }
    load $top
    foreach {net layer box} $shapes {
        rect $layer {*}$box
    }
    foreach {kind box} $vias {
        lassign $box x0 y0 x1 y1
        if {$kind eq "via3"} {
            rect metal3 [expr {$x0 - [um 0.05]}] $y0 [expr {$x1 + [um 0.05]}] $y1
        }
        rect $kind {*}$box
    }

    # pins in the order of the subcircuit line
    set number 0
    foreach {net layer box edge} $pins_drawn {
        box values {*}[lmap v $box {set v ${v}i}]
        label $net c $layer
        port make [incr number]
    }

    # the outline as the cell's bounding box, for the LEF's size
    box values {*}[lmap v $outline {set v ${v}i}]
    property FIXED_BBOX [join $outline]

    file mkdir build/gds build/lef
    gds write build/gds/$top.gds
    lef write build/lef/$top.lef -hide
    quit -noprompt
}

# report lines for the floorplan, the straps and the pins
proc draw::report {} {
    variable placed
    variable straps
    variable pins_drawn
    variable outline
    dict for {instance origin} $placed {
        puts "floorplan $instance origin [microns $origin] box [microns [placed_box $instance]]"
    }
    foreach {net line refs} $straps {
        puts "strap $net [lindex $line 1] from [lindex $line 0] to [lindex $line 2]: $refs"
    }
    foreach {net layer box edge} $pins_drawn {
        puts "pin $net $edge $layer [microns $box]"
    }
    lassign [microns $outline] x0 y0 x1 y1
    puts "outline $x1 x $y1 um, [expr {$x1 * $y1}] um2"
}

#------------------------------------------------------------------------------
# Sampler
#------------------------------------------------------------------------------
# Thick-oxide rows get medium-voltage guard rings and wells, and Magic grows
# the thick-oxide marker over them when it writes the GDS. The switch row
# stands at the bottom of the stack and the hold square left of the bus. The
# hold net never runs in the bus: it crosses it once in metal 4, from the
# square over the switch row to a short riser of its own at the right edge.

proc draw::is_thick {kind} {
    variable pins
    return [string match *g5v0d10v5 [dict get $pins $kind model]]
}

# A thin device in a thick row would put the marker's edge across it. The
# marker is grown from the medium-voltage diffusion, and around a bare tap
# ring it would come out 0.54 um wide against the 0.6 um rule, so each
# substrate ring's tap is widened on its outer side.
proc draw::thick_rows {rows} {
    variable pins
    variable thick
    variable rings
    set first [llength $rings]
    set half  [um 0.085]
    set extra [um 0.12]
    foreach {name rail devices} $rows {
        foreach line [split $devices \n] {
            set line [string trim $line]
            if {$line eq ""} continue
            set kind [lindex $line 1]
            if {[dict exists $pins $kind] && ![is_thick $kind]} {
                error "draw: row $name holds thin device [lindex $line 0]"
            }
        }
    }
    set thick 1
    rows $rows
    set thick 0

    foreach {name rail p_row x0 y0 x1 y1} [lrange $rings $first end] {
        if {$p_row} continue
        set outer [expr {$half + $extra}]
        rect mvpsd [expr {$x0 - $outer}] [expr {$y0 - $outer}] [expr {$x1 + $outer}] [expr {$y0 - $half}]
        rect mvpsd [expr {$x0 - $outer}] [expr {$y1 + $half}] [expr {$x1 + $outer}] [expr {$y1 + $outer}]
        rect mvpsd [expr {$x0 - $outer}] [expr {$y0 - $outer}] [expr {$x0 - $half}] [expr {$y1 + $outer}]
        rect mvpsd [expr {$x1 + $half}] [expr {$y0 - $outer}] [expr {$x1 + $outer}] [expr {$y1 + $outer}]
    }
}

# One row of thin devices at the bottom of the stack, one a line as in
# draw::rows, whose pin on the hold net lands on a pad for the hold square.
proc draw::switch_row {name rail hold devices} {
    rows [list $name $rail $devices] $hold
}

# A pin on the hold net gets no channel track. It goes straight up to a
# metal 3 pad, where the hold square's metal 4 strap lands on it.
proc draw::hold_landing {center via_x y} {
    variable hold_pin
    set stub    [um 0.23]
    set landing [um 0.13]
    set pad     [um 0.28]
    rect m1 [expr {min($center, $via_x) - $stub / 2}] [expr {$y - $landing}] \
            [expr {max($center, $via_x) + $stub / 2}] [expr {$y + $landing}]
    foreach level {via1 via2 via3} {
        via $level $via_x $y
    }
    rect m3 [expr {$via_x - $pad}] [expr {$y - $pad}] [expr {$via_x + $pad}] [expr {$y + $pad}]
    set hold_pin [list $via_x $y]
}

# Four equal capacitors in a 2 by 2 square left of the riser bus, listed
# lower left, lower right, upper left, upper right, with the gap between its
# rows level with the switch row's hold pin. The left column is mirrored, so
# that the via 3 strips of the bottom plates lie outside and the top plates
# meet in one metal 4 bar between the columns. The bottom plates are joined
# in metal 3 across the gaps and reach their riser on a metal 2 track. The
# top plate leaves on one metal 4 strap along the gap between the rows,
# which crosses the bus, lands on the hold pin and ends on the hold riser at
# the right edge. The capacitor column continues above the square.
proc draw::hold_square {instances kind top bottom} {
    variable pins
    variable tracks
    variable rings
    variable riser_x
    variable bus_left
    variable extra
    variable hold_pin
    variable cap_cursor
    set gap     [um 2.0]
    set overlap [um 1.0]
    set strap   [um 0.6]
    set fill    [um 0.1]
    set riser   [um 0.4]
    set margin  [um 2.0]
    set edge    [um 1.5]

    check_net $top "hold square"
    check_net $bottom "hold square"
    lassign [dict get $pins $kind box] bx0 by0 bx1 by1
    lassign [dict get $pins $kind plate] px0 py0 px1 py1
    lassign $hold_pin pin_x strap_y
    set width  [expr {$bx1 - $bx0}]
    set height [expr {$by1 - $by0}]
    set x1 [expr {$bus_left - $riser / 2 - $margin}]
    set x0 [expr {$x1 - 2 * $width - $gap}]
    set y0 [expr {$strap_y - $height - $gap / 2}]
    set y1 [expr {$y0 + 2 * $height + $gap}]
    set left_x  [expr {$x0 - $bx0}]
    set right_x [expr {$x0 + $width + $gap - $bx0}]
    set low_y   [expr {$y0 - $by0}]
    set high_y  [expr {$y0 + $height + $gap - $by0}]

    set places [list $left_x $low_y 1  $right_x $low_y 0  $left_x $high_y 1  $right_x $high_y 0]
    foreach instance $instances {origin_x origin_y mirrored} $places {
        box values 0 0 0 0
        getcell [dict get $pins $kind cell] child 0 0 parent ${origin_x}i ${origin_y}i
        identify $instance
        if {$mirrored} {sideways}
    }

    # bottom plates
    set middle_x [expr {$x0 + $width}]
    set middle_y [expr {$y0 + $height}]
    rect m3 [expr {$middle_x - $fill}] $y0 [expr {$middle_x + $gap + $fill}] $y1
    rect m3 $x0 [expr {$middle_y - $fill}] $x1 [expr {$middle_y + $gap + $fill}]
    set plate_x [expr {$middle_x + $gap / 2}]
    set plate_y [expr {$y0 + $height / 2}]
    lappend tracks "$top plate" $bottom $plate_y
    add_stub "$top plate" $bottom $plate_x
    via via2 $plate_x $plate_y

    # top plates, strap and riser
    rect m4 [expr {$left_x - $px0 - $overlap}] [expr {$low_y + $py0}] \
            [expr {$right_x + $px0 + $overlap}] [expr {$high_y + $py1}]
    set right 0
    foreach {name rail p_row rx0 ry0 rx1 ry1} $rings {
        set right [expr {max($right, $rx1)}]
    }
    set hold_x [expr {$right + $edge}]
    rect m4 $plate_x [expr {$strap_y - $strap / 2}] \
            [expr {$hold_x + $strap / 2}] [expr {$strap_y + $strap / 2}]
    via via3 $hold_x $strap_y
    dict set riser_x $top $hold_x
    dict lappend extra $top $strap_y

    set cap_cursor [expr {$y1 + [um 3.0]}]
}
