# Nanrail control block layout

source [file join [file dirname [info script]] rows.tcl]

# spacings of the banks below, in um
# Adjacent 5 V wells keep nwell.8's 2.0 um, whatever their potential.
set pitch 0.6
set spacing 0.6
set margin 1.0
set well_gap 2.0
set tap_gap 1.0

# pack a band's buses onto tracks, the lowest free track first
# A trunk net's bus starts at its trunk, a port's at its side of the bank,
# and a local net's at its leftmost tap.
proc pack {band sides left right} {
    global trunks
    set spans {}
    dict for {net xs} $band {
        set xs [lsort -real $xs]
        set lo [lindex $xs 0]
        set hi [lindex $xs end]
        if {$net in $trunks} {set lo [trunk_x $net]}
        if {[dict exists $sides $net]} {
            if {[dict get $sides $net] eq "left"} {set lo 0.3} else {set hi [expr {$right - 0.3}]}
        }
        lappend spans [list $net $lo $hi]
    }
    set ends {}
    set tracks [dict create]
    foreach span [lsort -real -index 1 [lsort -index 0 $spans]] {
        lassign $span net lo hi
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.8 > $lo} {incr track}
        if {$track == [llength $ends]} {lappend ends $hi} else {lset ends $track $hi}
        dict set tracks $net [list $track $lo $hi]
    }
    return [list [llength $ends] $tracks]
}

# draw a bank of device rows across columns, each column in its own tap ring
# A column is a device type and its ring net, a row gives each column its
# devices left to right as {gate drain source w l}, against the right side of
# the column if the list begins with the word right. Every row has its drains
# and sources on tracks below it and its gates on tracks above it, and a tap
# strip between rows, to which terminals on the ring net go straight. A local
# net on more than one band is joined by a metal3 jumper beside its first tap.
proc bank {name columns rows sides} {
    global y channel taps trunks pitch spacing margin well_gap tap_gap

    # size and place the columns
    set x $channel
    set lefts {}
    set rights {}
    set previous ""
    foreach column $columns index [lsearch -all $columns *] {
        lassign $column fet ring
        set inner 2.5
        foreach row $rows {
            set width [expr {2 * $margin - $spacing}]
            foreach device [lindex $row $index] {
                if {$device eq "right"} continue
                set width [expr {$width + [lindex $device 4] + 0.58 + $spacing}]
            }
            set inner [expr {max($inner, $width)}]
        }
        set well [expr {$fet eq "pfet" ? 0.6 : 0.0}]
        if {$previous ne ""} {
            set x [expr {$x + ($fet eq "pfet" && $previous eq "pfet" ? $well_gap : $tap_gap)}]
        }
        lappend lefts [expr {$x + $well + 0.25}]
        lappend rights [expr {[lindex $lefts end] + $inner}]
        set x [expr {[lindex $rights end] + 0.25 + $well}]
        set previous $fet
    }
    set right $x

    # place each row's devices and list the taps of its bands
    set placed {}
    set bands {}
    foreach row $rows row_index [lsearch -all $rows *] {
        set bottom [dict create]
        set top [dict create]
        set height 0.0
        set devices {}
        foreach entry $row column $columns left $lefts right_ring $rights {
            lassign $column fet ring
            set edge [expr {$left + $margin}]
            if {[lindex $entry 0] eq "right"} {
                set entry [lrange $entry 1 end]
                set edge [expr {$right_ring - $margin + $spacing}]
                foreach device $entry {
                    set edge [expr {$edge - [lindex $device 4] - 0.58 - $spacing}]
                }
            }
            foreach device $entry {
                lassign $device gate drain source w l
                set half [expr {$l / 2.0 + 0.29}]
                set xd [expr {$edge + $half}]
                set edge [expr {$xd + $half + $spacing}]
                set height [expr {max($height, $w)}]
                lappend devices [list $fet $ring $xd {*}$device]
                if {$gate ne $ring} {dict lappend top $gate $xd}
                foreach net [list $drain $source] side {-1 1} {
                    if {$net ne $ring} {
                        dict lappend bottom $net [expr {$xd + $side * ($l / 2.0 + 0.145)}]
                    }
                }
            }
            if {$row_index == 0} {dict lappend bottom $ring $left}
        }
        lappend placed [list $devices $height]
        lappend bands $bottom $top
    }

    # choose a jumper place for every local net on more than one band
    set jumpers [dict create]
    set jumper_ys [dict create]
    set seen [dict create]
    foreach band $bands index [lsearch -all $bands *] {
        dict for {net xs} $band {
            if {$net in $trunks || [dict exists $sides $net]} continue
            dict lappend seen $net $index
        }
    }
    dict for {net indices} $seen {
        if {[llength $indices] < 2} continue
        set first [lindex [lsort -real [dict get [lindex $bands [lindex $indices 0]] $net]] 0]
        set xj [expr {$first + 0.5}]
        dict for {other place} $jumpers {
            lassign $place other_x other_low other_high
            if {abs($other_x - $xj) < 0.8 && [lindex $indices 0] <= $other_high
                && [lindex $indices end] >= $other_low} {
                error "jumpers of $net and $other collide"
            }
        }
        dict set jumpers $net [list $xj [lindex $indices 0] [lindex $indices end]]
        foreach index $indices {
            set band [lindex $bands $index]
            dict lappend band $net $xj
            lset bands $index $band
        }
    }

    # stack the rows, tracks below and above each
    set strips [list [expr {$y + 0.85}]]
    set layout {}
    foreach row $placed index [lsearch -all $placed *] {
        lassign $row devices height
        set strip [lindex $strips end]
        lassign [pack [lindex $bands [expr {2 * $index}]] $sides $channel $right] below_count below
        lassign [pack [lindex $bands [expr {2 * $index + 1}]] $sides $channel $right] above_count above
        if {$below_count > 0} {
            set base [expr {$strip + 0.8 + ($below_count - 1) * $pitch + 0.6}]
        } else {
            set base [expr {$strip + 1.0}]
        }
        set row_y [expr {$base + $height / 2.0}]
        set first_top [expr {$row_y + $height / 2.0 + 0.9}]
        if {$above_count > 0} {
            lappend strips [expr {$first_top + ($above_count - 1) * $pitch + 0.8}]
        } else {
            lappend strips [expr {$row_y + $height / 2.0 + 1.2}]
        }
        lappend layout [list $devices $row_y \
            [list $below [expr {$strip + 0.8}]] [list $above $first_top]]
    }

    # place devices and their stubs
    set index 0
    foreach row $layout strip [lrange $strips 0 end-1] next [lrange $strips 1 end] {
        lassign $row devices row_y bottom_band top_band
        lassign $bottom_band below below_base
        lassign $top_band above above_base
        foreach device $devices {
            lassign $device fet ring xd gate drain source w l
            lassign [device $fet $w $l] def offset
            box values 0 0 0 0
            getcell $def child 0 0 parent [grid $xd]um [grid [expr {$row_y - $offset}]]um
            identify ${name}_[incr index]

            set top_y [expr {$row_y + $w / 2.0 + 0.25}]
            if {$gate eq $ring} {
                rect m1 [expr {$xd - 0.25}] $top_y [expr {$xd + 0.25}] $next
            } else {
                set to [expr {$above_base + [lindex [dict get $above $gate] 0] * $pitch}]
                rect m1 [expr {$xd - 0.25}] $top_y [expr {$xd + 0.25}] [expr {$to + 0.2}]
                square via1 $xd $to 0.26
            }
            set start [expr {$row_y - $w / 2.0 + 0.3}]
            foreach net [list $drain $source] side {-1 1} {
                set xs [expr {$xd + $side * ($l / 2.0 + 0.145)}]
                if {$net eq $ring} {
                    rect m1 [expr {$xs - 0.18}] $strip [expr {$xs + 0.18}] $start
                } else {
                    set to [expr {$below_base + [lindex [dict get $below $net] 0] * $pitch}]
                    rect m1 [expr {$xs - 0.18}] [expr {$to - 0.2}] [expr {$xs + 0.18}] $start
                    square via1 $xs $to 0.26
                }
            }
        }

        # draw the buses, their trunk and jumper vias and the port labels
        foreach band [list [list $below $below_base] [list $above $above_base]] {
            lassign $band tracks base
            dict for {net place} $tracks {
                lassign $place track lo hi
                set bus_y [expr {$base + $track * $pitch}]
                rect m2 [expr {$lo - 0.3}] [expr {$bus_y - 0.23}] [expr {$hi + 0.3}] [expr {$bus_y + 0.23}]
                if {$net in $trunks} {
                    square via2 [trunk_x $net] $bus_y 0.32
                    dict lappend taps $net $bus_y
                }
                if {[dict exists $jumpers $net]} {
                    square via2 [lindex [dict get $jumpers $net] 0] $bus_y 0.32
                    dict lappend jumper_ys $net $bus_y
                }
                if {[dict exists $sides $net]} {
                    if {[dict get $sides $net] eq "left"} {set label_x 0.0} else {set label_x [expr {$right - 0.4}]}
                    box values [grid $label_x]um [grid [expr {$bus_y - 0.2}]]um \
                        [grid [expr {$label_x + 0.4}]]um [grid [expr {$bus_y + 0.2}]]um
                    label $net c m2
                }
            }
        }
    }

    # tie each ring to its trunk from the first row's bottom band
    set below [lindex $layout 0 2 0]
    set below_base [lindex $layout 0 2 1]
    foreach column $columns left $lefts {
        set ring [lindex $column 1]
        square via1 $left [expr {$below_base + [lindex [dict get $below $ring] 0] * $pitch}] 0.26
    }

    # join the bands of each local net
    dict for {net ys} $jumper_ys {
        set xj [lindex [dict get $jumpers $net] 0]
        set ys [lsort -real $ys]
        rect m3 [expr {$xj - 0.225}] [expr {[lindex $ys 0] - 0.3}] [expr {$xj + 0.225}] [expr {[lindex $ys end] + 0.3}]
    }

    # draw the rings, the strips between rows and the wells
    set bottom_strip [lindex $strips 0]
    set top_strip [lindex $strips end]
    foreach column $columns left $lefts right_ring $rights {
        lassign $column fet ring
        if {$fet eq "pfet"} {
            set tap mvnsd
            set contact mvnsc
            rect nwell [expr {$left - 0.85}] [expr {$bottom_strip - 0.85}] \
                [expr {$right_ring + 0.85}] [expr {$top_strip + 0.85}]
        } else {
            set tap mvpsd
            set contact mvpsc
        }
        ring $left $bottom_strip $right_ring $top_strip $tap $contact
        foreach strip [lrange $strips 1 end-1] {
            rect $tap $left [expr {$strip - 0.25}] $right_ring [expr {$strip + 0.25}]
            rect $contact $left [expr {$strip - 0.085}] $right_ring [expr {$strip + 0.085}]
            rect li $left [expr {$strip - 0.17}] $right_ring [expr {$strip + 0.17}]
            rect mcon $left [expr {$strip - 0.085}] $right_ring [expr {$strip + 0.085}]
            rect m1 $left [expr {$strip - 0.2}] $right_ring [expr {$strip + 0.2}]
        }
    }

    # report and step up
    puts "placed $name: $index devices, [grid [expr {$right - $channel}]] x [grid [expr {$top_strip + 0.85 - $y}]] um"
    set y [expr {$top_strip + 0.85 + $well_gap}]
}

# one level shifter in three columns, its inner nets named after its output
# The pin's inverter is on vccd, the latch and output on vdd.
proc shifter {pin out} {
    set pin_b ${pin}_b
    set x ${out}_x
    set s ${out}_s
    set y ${out}_y
    return [list \
        [list [list $pin $pin_b vss 0.42 0.5] [list $pin_b $y vss 1 0.5] [list pdh $y vss 1 0.5] \
              [list enh $s vss 1 0.5] [list $pin $x $s 1 0.5] [list $x $out vss 0.42 0.5]] \
        [list [list $pin $pin_b vccd 0.84 0.5]] \
        [list [list $x $y vdd 0.42 2] [list $y $x vdd 0.42 2] [list $x $out vdd 0.84 0.5]]]
}

# two shifters in a row, the second mirrored about the shared vdd well
proc shifter_pair {pin_a out_a pin_b out_b} {
    lassign [shifter $pin_a $out_a] n_a vccd_a vdd_a
    lassign [shifter $pin_b $out_b] n_b vccd_b vdd_b
    return [list $n_a $vccd_a [concat $vdd_a [lreverse $vdd_b]] $vccd_b [lreverse $n_b]]
}

block nanrail_ctrl {vss vdd vccd enh pdh tmh tmh_b pull9}

# shifters of the code pins and tm, vccd wells apart from the vdd well
# tm's shifter drives the switch gates, so its output is wider and it also
# gives tmh_b.
set pins {
    trim5 t5 trim4 t4 trim3 t3 trim2 t2 trim1 t1 trim0 t0
    trim_high4 h4 trim_high3 h3 trim_high2 h2 trim_high1 h1
    trim_high0 h0 trim_low4 l4 trim_low3 l3 trim_low2 l2 trim_low1 l1 trim_low0 l0
}
set rows {}
set sides [dict create tm left]
foreach {pin_a out_a pin_b out_b} $pins {
    lappend rows [shifter_pair $pin_a $out_a $pin_b $out_b]
    dict set sides $pin_a left
    dict set sides $out_a left
    dict set sides $pin_b right
    dict set sides $out_b right
}
lassign [shifter tm tmh] n_tm vccd_tm vdd_tm
lset n_tm end 3 2
lset vdd_tm end 3 4
lappend n_tm [list tmh tmh_b vss 2 0.5]
lappend vdd_tm [list tmh tmh_b vdd 4 0.5]
lappend rows [list $n_tm $vccd_tm $vdd_tm {} {}]
bank shifters {{nfet vss} {pfet vccd} {pfet vdd} {pfet vccd} {nfet vss}} $rows $sides

# cmp path with its two inverters matched, and the power-down hold
# Dummies keep the matched inverters' outer neighbours alike. The last device of
# the hold's pull-up, its keeper, the release and the hold inverter lie side by
# side, because pd_hold rises on 0.8 uA and its wiring sets the shortest pd
# pulse that powers the macro down.
set n_dummy {vss vss vss 0.5 2}
set p_dummy {vdd vdd vdd 2 2}
bank core {{pfet vccd} {nfet vss} {pfet vdd}} [list \
    [list \
        [list {cmp_buf_b cmp vccd 1.68 0.5}] \
        [list {cmp_buf_b cmp vss 0.84 0.5} {cmp_buf cmp_buf_b vss 0.42 0.5} $n_dummy \
              {cmp_inv cmp_buf vss 0.5 2} {out cmp_inv cmp_down 0.5 2} $n_dummy \
              {tmh cmp_down vss 2 0.5}] \
        [list {tmh_b cmp_up vdd 8 0.5} $p_dummy {out cmp_inv cmp_up 2 2} \
              {cmp_inv cmp_buf vdd 2 2} $p_dummy {tmh cmp_inv vdd 0.42 0.5} \
              {cmp_buf cmp_buf_b vdd 0.84 0.5}]] \
    [list \
        [list {pd pd_b vccd 0.84 0.5}] \
        [list right {pd pd_b vss 0.42 0.5} {enh pdh vss 2.5 0.5} {hold_buf enh vss 2.5 0.5} \
              {hold_b hold_buf vss 1 0.5} {pd_b pd_hold vss 1 0.5} {pd_hold hold_b vss 0.42 0.5}] \
        [list {pd_hold hold_b vdd 0.84 0.5} {hold_b pd_hold vdd 0.42 8} {vss pd_hold pull9 0.42 4} \
              {hold_b hold_buf vdd 2 0.5} {hold_buf enh vdd 6 0.5} {enh pdh vdd 6 0.5}]] \
] [dict create pd left out left cmp left]

# weak pull-up of the hold, the first nine of its ten devices, three to a row
# The rows run alternately left and right, so each jumper between rows is short.
bank hold {{pfet vdd}} {
    {{{vss pull3 pull2 0.42 4} {vss pull2 pull1 0.42 4} {vss pull1 vdd 0.42 4}}}
    {{{vss pull3 pull4 0.42 4} {vss pull4 pull5 0.42 4} {vss pull5 pull6 0.42 4}}}
    {{{vss pull9 pull8 0.42 4} {vss pull8 pull7 0.42 4} {vss pull7 pull6 0.42 4}}}
} {}

# trunks, ports, checks and area
finish {pull9}
quit -noprompt
