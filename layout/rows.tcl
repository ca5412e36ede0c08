# Nanrail row procedures

# open a block and its channel of trunks, in um
# Groups stack upwards from y = 0, right of a channel with one metal3 trunk a net.
proc block {name nets} {
    global cell trunks trunk_pitch channel gap bus_pitch y taps
    set cell $name
    set trunks $nets
    set trunk_pitch 0.9
    set channel [expr {[llength $trunks] * $trunk_pitch + 1.0}]
    set gap 3.0
    set bus_pitch 0.8
    set y 0.0
    set taps [dict create]
    drc off
    load $name -silent
}

# snap to the 0.005 um grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# paint a rectangle or a centred square
proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# find a net's metal3 trunk in the channel
proc trunk_x {net} {
    global trunks trunk_pitch
    set index [lsearch -exact $trunks $net]
    if {$index < 0} {error "no trunk for net $net"}
    return [expr {0.5 + $index * $trunk_pitch}]
}

# run a metal2 bus from a trunk to x_end
proc bus {net y x_end} {
    global taps
    set x [trunk_x $net]
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.23}] [expr {$x_end + 0.3}] [expr {$y + 0.23}]
    square via2 $x $y 0.32
    dict lappend taps $net $y
}

# make a device once from the kit's generator, with its gate offset
proc device {fet w l} {
    global devices cell
    set key $fet/$w/$l
    if {![info exists devices($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${fet}_g5v0d10v5 scratch \
            w $w l $l nf 1 guard 0 botc 0
        set def [instance list celldef scratch]
        select cell scratch
        delete

        # The generator centres the cell on its bounding box, so with the
        # lower gate contact left out the gate sits below the origin.
        load $def
        select clear
        box values -100um -100um 100um 100um
        select area mv${fet}
        set units [units]
        units microns
        set gate [select bbox]
        units {*}$units
        select clear
        load $cell
        set offset [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]
        set devices($key) [list $def $offset]
    }
    return $devices($key)
}

# draw a tap ring with contacts and metal1 on its centre line
proc ring {x0 y0 x1 y1 tap contact} {
    foreach side [list [list $x0 $y0 $x1 $y0] [list $x0 $y1 $x1 $y1] \
                      [list $x0 $y0 $x0 $y1] [list $x1 $y0 $x1 $y1]] {
        lassign $side ax ay bx by
        rect $tap     [expr {$ax - 0.25}] [expr {$ay - 0.25}] [expr {$bx + 0.25}] [expr {$by + 0.25}]
        rect $contact [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
        rect li       [expr {$ax - 0.17}] [expr {$ay - 0.17}] [expr {$bx + 0.17}] [expr {$by + 0.17}]
        rect mcon     [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
        rect m1       [expr {$ax - 0.2}] [expr {$ay - 0.2}] [expr {$bx + 0.2}] [expr {$by + 0.2}]
    }
}

# draw matched rows in their own ring above the last group
# Each letter of a row is a device, and nets maps it to its gate, drain and
# source, and to its own width and length where they differ from the group's.
# D is a dummy with every terminal on the ring net. An array gets as many bus
# tracks between any two rows as the fullest, so that its rows lie at one
# pitch and a symmetric pattern keeps its centroid, and a tap strip between
# rows, so that no diffusion lies far from a tap.
proc group {name fet w l rows nets ring_net {array 0}} {
    global y channel gap bus_pitch placement
    if {$fet eq "pfet"} {set well 0.6} else {set well 0.0}
    dict set nets D [list $ring_net $ring_net $ring_net]
    set sizes [dict create]
    dict for {letter terminals} $nets {
        if {[llength $terminals] == 5} {
            dict set sizes $letter [lrange $terminals 3 4]
        } else {
            dict set sizes $letter [list $w $l]
        }
    }

    # list each row's buses, gates above and drains and sources below
    # A terminal on the ring net (every dummy D, the tail and P pair sources)
    # goes straight to the ring where no other row is in the way, which saves
    # a bus and closes the dummies.
    set buses {}
    set fullest_top 0
    set fullest 0
    foreach pattern $rows {
        set inner_bottom [expr {[llength $buses] > 0}]
        set inner_top [expr {[llength $buses] < [llength $rows] - 1}]
        set top {}
        set bottom {}
        set height 0.0
        foreach letter [split $pattern ""] {
            lassign [dict get $nets $letter] gate drain source
            set height [expr {max($height, [lindex [dict get $sizes $letter] 0])}]
            if {($gate ne $ring_net || $inner_top) && $gate ni $top} {lappend top $gate}
            foreach net [list $drain $source] {
                if {($net ne $ring_net || $inner_bottom) && $net ni $bottom} {lappend bottom $net}
            }
        }
        lappend buses [list $top $bottom $height]
        set fullest_top [expr {max($fullest_top, [llength $top])}]
        set fullest [expr {max($fullest, [llength $bottom])}]
    }

    # stack ring, then buses, row and buses for each row, then ring
    set ring_bottom [expr {$y + $well + 0.25}]
    set bus_y [expr {$ring_bottom + 1.2}]
    set placed {}
    foreach pattern $rows row_buses $buses {
        lassign $row_buses top bottom height
        if {$array && [llength $placed] > 0} {
            set bus_y [expr {$bus_y + ($fullest - [llength $bottom]) * $bus_pitch}]
        }
        set below {}
        set above {}
        foreach net [lreverse $bottom] {
            dict set below $net $bus_y
            set bus_y [expr {$bus_y + $bus_pitch}]
        }
        set row_y [expr {$bus_y - $bus_pitch + 1.0 + $height / 2.0}]
        set bus_y [expr {$row_y + $height / 2.0 + 1.0}]
        foreach net $top {
            dict set above $net $bus_y
            set bus_y [expr {$bus_y + $bus_pitch}]
        }
        if {$array && [llength $placed] < [llength $rows] - 1} {
            set bus_y [expr {$bus_y + ($fullest_top - [llength $top]) * $bus_pitch}]
        }
        lappend placed [list $pattern $row_y $below $above]
    }
    set ring_top [expr {$bus_y - $bus_pitch + 1.2}]
    set ring_left [expr {$channel + $well + 0.25}]
    set ring_right $ring_left

    # place devices, drain strip left and source strip right
    # The gate centre of every device is kept in placement, by letter.
    set index 0
    set placement($name) {}
    foreach row $placed {
        lassign $row pattern row_y below above
        set edge [expr {$ring_left + 1.25}]
        foreach letter [split $pattern ""] {
            lassign [dict get $nets $letter] gate drain source
            lassign [dict get $sizes $letter] device_w device_l
            lassign [device $fet $device_w $device_l] def offset
            set diff_end [expr {$device_l / 2.0 + 0.29}]
            set strip [expr {$device_l / 2.0 + 0.145}]
            set x [expr {$edge + $diff_end}]
            set edge [expr {$x + $diff_end + 0.92}]
            box values 0 0 0 0
            getcell $def child 0 0 parent [grid $x]um [grid [expr {$row_y - $offset}]]um
            identify ${name}_[incr index]
            lappend placement($name) $letter $x $row_y

            set top_y [expr {$row_y + $device_w / 2.0 + 0.25}]
            if {![dict exists $above $gate]} {
                rect m1 [expr {$x - 0.25}] $top_y [expr {$x + 0.25}] $ring_top
            } else {
                set to [dict get $above $gate]
                rect m1 [expr {$x - 0.25}] $top_y [expr {$x + 0.25}] [expr {$to + 0.2}]
                square via1 $x $to 0.26
            }
            foreach net [list $drain $source] side {-1 1} {
                set xs [expr {$x + $side * $strip}]
                set start [expr {$row_y - $device_w / 2.0 + 0.3}]
                if {![dict exists $below $net]} {
                    rect m1 [expr {$xs - 0.18}] $ring_bottom [expr {$xs + 0.18}] $start
                } else {
                    set to [dict get $below $net]
                    rect m1 [expr {$xs - 0.18}] [expr {$to - 0.2}] [expr {$xs + 0.18}] $start
                    square via1 $xs $to 0.26
                }
            }
        }
        set ring_right [expr {max($ring_right, $x + $diff_end + 1.25)}]

        # run the row's buses out to the trunks
        foreach net [dict keys $below] {bus $net [dict get $below $net] [expr {$x + $strip}]}
        foreach net [dict keys $above] {bus $net [dict get $above $net] $x}
    }

    # draw the ring and tie it to its trunk
    if {$fet eq "pfet"} {
        set tap mvnsd
        set contact mvnsc
        rect nwell [expr {$ring_left - 0.25 - $well}] $y \
            [expr {$ring_right + 0.25 + $well}] [expr {$ring_top + 0.25 + $well}]
    } else {
        set tap mvpsd
        set contact mvpsc
    }
    ring $ring_left $ring_bottom $ring_right $ring_top $tap $contact
    if {$array} {
        foreach lower [lrange $placed 0 end-1] upper [lrange $placed 1 end] {
            set strip_y [expr {([lindex $lower 1] + [lindex $upper 1]) / 2.0}]
            rect $tap $ring_left [expr {$strip_y - 0.25}] $ring_right [expr {$strip_y + 0.25}]
            rect $contact $ring_left [expr {$strip_y - 0.085}] $ring_right [expr {$strip_y + 0.085}]
            rect li $ring_left [expr {$strip_y - 0.17}] $ring_right [expr {$strip_y + 0.17}]
        }
    }
    set row_y [lindex $placed 0 1]
    bus $ring_net $row_y $ring_left
    square via1 $ring_left $row_y 0.26

    # report, step up and give the ring's box
    puts "placed $name: $index devices, [grid [expr {$ring_right - $ring_left + 0.5 + 2 * $well}]] x [grid [expr {$ring_top + 0.25 + $well - $y}]] um"
    set y [expr {$ring_top + 0.25 + $well + $gap}]
    return [list $ring_left $ring_bottom $ring_right $ring_top]
}

# make a device once from the kit's generator, centred on its origin
proc generate {generator args} {
    global generated
    set key [list $generator {*}$args]
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$generator scratch {*}$args
        set generated($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $generated($key)
}

# draw a MIM capacitor right of a group, its plates to their trunks in metal4
# The generator ties the bottom plate up to a metal4 strip on its right, so
# that wire leaves upwards and crosses above the capacitor.
proc capacitor {name top bottom w l beside} {
    global taps
    lassign $beside - low right
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w $w l $l
    set def [instance list celldef scratch]
    select cell scratch
    delete
    set half_w [expr {$w / 2.0}]
    set half_l [expr {$l / 2.0}]
    set x [expr {$right + 2.0 + $half_w}]
    set centre_y [expr {$low + $half_l}]
    box values 0 0 0 0
    getcell $def child 0 0 parent [grid $x]um [grid $centre_y]um
    identify $name

    # top plate straight left, bottom plate over the top
    set top_y [expr {$centre_y - $half_l + 1.0}]
    rect m4 [expr {[trunk_x $top] - 0.3}] [expr {$top_y - 0.3}] [expr {$x - $half_w}] [expr {$top_y + 0.3}]
    set strip_x [expr {$x + $half_w + 0.67}]
    set bottom_y [expr {$centre_y + $half_l + 1.0}]
    rect m4 [expr {$strip_x - 0.3}] [expr {$centre_y + $half_l - 1.0}] [expr {$strip_x + 0.3}] [expr {$bottom_y + 0.3}]
    rect m4 [expr {[trunk_x $bottom] - 0.3}] [expr {$bottom_y - 0.3}] [expr {$strip_x + 0.3}] [expr {$bottom_y + 0.3}]
    foreach net [list $top $bottom] wire_y [list $top_y $bottom_y] {
        square via3 [trunk_x $net] $wire_y 0.32
        dict lappend taps $net $wire_y
    }
    puts "placed $name: $w x $l um"
}

# draw the trunks, label the ports, write the block, check it and report its area
# Magic forms the resistor implant only the first time that it generates a
# cell's mask layers, and its check generates them, so the GDS is written
# ahead of the check.
proc finish {internal} {
    global cell trunks taps
    set spans {}
    foreach net $trunks {
        if {![dict exists $taps $net]} {error "trunk $net has no bus"}
        set ys [lsort -real [dict get $taps $net]]
        set x [trunk_x $net]
        set low [expr {[lindex $ys 0] - 0.4}]
        set high [expr {[lindex $ys end] + 0.4}]
        foreach span $spans {
            lassign $span other other_x other_low other_high
            if {$other_x == $x && $low < $other_high + 0.3 && $high > $other_low - 0.3} {
                error "trunks $net and $other overlap"
            }
        }
        lappend spans [list $net $x $low $high]
        rect m3 [expr {$x - 0.225}] $low [expr {$x + 0.225}] $high
        if {$net ni $internal} {
            box values [grid [expr {$x - 0.2}]]um [grid $low]um [grid [expr {$x + 0.2}]]um [grid [expr {$low + 0.4}]]um
            label $net c m3
        }
    }

    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
    puts "wrote build/layout/$cell.gds"
    drc style drc(full)
    drc on
    drc check
    drc catchup
    puts "drc errors in magic: [drc list count total]"

    # report the area
    select top cell
    set units [units]
    units microns
    lassign [select bbox] left bottom right top
    units {*}$units
    puts [format "area of %s: %.2f x %.2f um, %.0f um2" $cell [expr {$right - $left}] [expr {$top - $bottom}] \
        [expr {($right - $left) * ($top - $bottom)}]]
}
