# Nanrail column procedures

source [file join [file dirname [info script]] rows.tcl]

# draw a row of series resistor segments with a dummy at each end in its own ring
# The chain runs through nets from its first to its last entry, one segment
# between each pair, bottom and top contacts taken in turn. A chain end on the
# ring net and both ends of each dummy go straight to the ring.
proc resistor_row {name type w l nets ring_net} {
    global y channel gap cell
    set segments [expr {[llength $nets] - 1}]
    set count [expr {$segments + 2}]
    set pitch [expr {$w + 0.48}]

    # generate the segments once and read their contact metal
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$type scratch \
        w $w l $l nx $count guard 0
    set def [instance list celldef scratch]
    select cell scratch
    delete
    load $def
    select clear
    box values -100um 0 100um 100um
    select area m1
    set units [units]
    units microns
    lassign [select bbox] - pad_low - pad_high
    units {*}$units
    select clear
    load $cell
    set pad [expr {($pad_low + $pad_high) / 2.0}]

    # place the cell inside its ring
    set half_x [expr {($count * $pitch - 0.48) / 2.0}]
    set ring_left [expr {$channel + 0.25}]
    set ring_right [expr {$ring_left + 2.0 + 2.0 * $half_x}]
    set ring_bottom [expr {$y + 0.25}]
    set ring_top [expr {$ring_bottom + 2.0 + 2.0 * $pad_high}]
    set x0 [expr {($ring_left + $ring_right) / 2.0}]
    set y0 [expr {($ring_bottom + $ring_top) / 2.0}]
    box values 0 0 0 0
    getcell $def child 0 0 parent [grid $x0]um [grid $y0]um
    identify $name
    ring $ring_left $ring_bottom $ring_right $ring_top mvpsd mvpsc

    # contact centres, bottom and top, left to right
    set xs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend xs [expr {$x0 + ($index - ($count - 1) / 2.0) * $pitch}]
    }
    set bottom [expr {$y0 - $pad}]
    set top [expr {$y0 + $pad}]

    # tie the dummies to the ring
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        rect m1 [expr {$x - 0.25}] $ring_bottom [expr {$x + 0.25}] $bottom
        rect m1 [expr {$x - 0.25}] $top [expr {$x + 0.25}] $ring_top
    }

    # join the segments in series, bottom and top in turn
    for {set index 1} {$index < $segments} {incr index} {
        set side [expr {$index % 2 ? $top : $bottom}]
        rect m1 [lindex $xs $index] [expr {$side - 0.2}] [lindex $xs [expr {$index + 1}]] [expr {$side + 0.2}]
    }

    # take each chain end to the ring or to a bus on its contact
    # The two ends may share the bottom row, so they take buses 0.9 um apart.
    set ends [list [lindex $nets 0] [lindex $xs 1] $bottom 0.45 \
                  [lindex $nets end] [lindex $xs $segments] \
                  [expr {$segments % 2 ? $top : $bottom}] -0.45]
    foreach {net x side offset} $ends {
        if {$net eq $ring_net} {
            if {$side > $y0} {
                rect m1 [expr {$x - 0.25}] $side [expr {$x + 0.25}] $ring_top
            } else {
                rect m1 [expr {$x - 0.25}] $ring_bottom [expr {$x + 0.25}] $side
            }
        } else {
            set bus_y [expr {$side + $offset}]
            square via1 $x $bus_y 0.26
            bus $net $bus_y $x
        }
    }
    bus $ring_net $y0 $ring_left
    square via1 $ring_left $y0 0.26

    # report and step up
    puts "placed $name: $segments segments of $l um and 2 dummies, [grid [expr {$ring_right - $ring_left + 0.5}]] x [grid [expr {$ring_top - $ring_bottom + 0.5}]] um"
    set y [expr {$ring_top + 0.25 + $gap}]
    return [list $ring_left $ring_bottom $ring_right $ring_top]
}

# close a column, keep its trunks and their extent and give its box
# Every trunk of a column is internal to it, so the ports are labelled once
# in the top cell. The column's own GDS, which finish writes, is not used.
proc close_column {} {
    global cell trunks taps columns
    finish $trunks
    file delete build/layout/$cell.gds
    select top cell
    set units [units]
    units microns
    set bbox [box values]
    units {*}$units
    set spans [dict create]
    foreach net $trunks {
        set ys [lsort -real [dict get $taps $net]]
        dict set spans $net [list [expr {[lindex $ys 0] - 0.4}] [expr {[lindex $ys end] + 0.4}]]
    }
    dict set columns $cell [list $trunks $spans $bbox]
}

# place the columns side by side in the top cell
proc place_columns {name order spacing} {
    global columns placed_at
    load $name -silent
    set x 0.0
    foreach column $order {
        lassign [dict get $columns $column] - - bbox
        lassign $bbox left bottom right top
        set origin [expr {$x - $left}]
        box values 0 0 0 0
        getcell $column child 0 0 parent [grid $origin]um 0um
        identify ${column}_0
        dict set placed_at $column $origin
        set x [expr {$x + $right - $left + $spacing}]
    }
}

# join each net's trunks across columns with a metal4 strap
# A strap lies on its own track, and every trunk it reaches is extended in
# metal3 to meet it. The port label sits on the first trunk of its net.
proc join_columns {order ports first_track} {
    global columns placed_at trunk_pitch
    set track $first_track
    set joined 0
    set nets {}
    foreach column $order {
        foreach net [lindex [dict get $columns $column] 0] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    foreach net $nets {
        set ends {}
        foreach column $order {
            lassign [dict get $columns $column] trunks spans
            set index [lsearch -exact $trunks $net]
            if {$index < 0} continue
            set x [expr {[dict get $placed_at $column] + 0.5 + $index * $trunk_pitch}]
            lappend ends [list $x {*}[dict get $spans $net]]
        }
        lassign [lindex $ends 0] label_x label_low
        if {[llength $ends] > 1} {
            set strap_y $track
            set track [expr {$track + 1.0}]
            incr joined
            foreach end $ends {
                lassign $end x low high
                rect m3 [expr {$x - 0.225}] [expr {min($low, $strap_y - 0.3)}] \
                    [expr {$x + 0.225}] [expr {max($high, $strap_y + 0.3)}]
                square via3 $x $strap_y 0.32
            }
            rect m4 [expr {[lindex $ends 0 0] - 0.3}] [expr {$strap_y - 0.3}] \
                [expr {[lindex $ends end 0] + 0.3}] [expr {$strap_y + 0.3}]
            set label_low [expr {min($label_low, $strap_y - 0.3)}]
        }
        if {$net in $ports} {
            rect m3 [expr {$label_x - 0.225}] $label_low [expr {$label_x + 0.225}] [expr {$label_low + 0.4}]
            box values [grid [expr {$label_x - 0.2}]]um [grid $label_low]um [grid [expr {$label_x + 0.2}]]um [grid [expr {$label_low + 0.4}]]um
            label $net c m3
        }
    }
    puts "joined $joined nets across columns"
}

# print each set's centroid against the array's centre
proc centroids {name sets} {
    global placement
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    foreach {letter x y} $placement($name) {
        incr count
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set centre_x [expr {$sum_x / $count}]
    set centre_y [expr {$sum_y / $count}]
    foreach {label letters} $sets {
        set units 0
        set dx 0.0
        set dy 0.0
        foreach {letter x y} $placement($name) {
            if {[string first $letter $letters] < 0} continue
            incr units
            set dx [expr {$dx + $x - $centre_x}]
            set dy [expr {$dy + $y - $centre_y}]
        }
        set dx [expr {$dx / $units}]
        set dy [expr {$dy / $units}]
        puts [format "centroid %-12s %2d units, dx %+.3f um, dy %+.3f um" $label $units \
            [expr {abs($dx) < 5e-4 ? 0.0 : $dx}] [expr {abs($dy) < 5e-4 ? 0.0 : $dy}]]
    }
}
