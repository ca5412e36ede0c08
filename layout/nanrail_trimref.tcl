# Nanrail trim reference layout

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

set columns [dict create]
set placed_at [dict create]

# N unit lines, gate copy among the P sense drains, loop and clamps
# The N array has 11 units on nsl, 11 on psl and 2 on gl. The two lines of
# 11 cannot both be point-symmetric, so one unit of each sits beside the
# centre and each centroid lies a twenty-second of a pitch from it.
block nanrail_trimref_n {irh vss nsl psl gl spd vx vy vp ksu pdh}
group nunits nfet 1 20 {NPN PNP NPN PPL LNP NPN PNP NPN} {
    N {nsl nsl vss} P {nsl psl vss} L {nsl gl vss}
} vss 1
centroids nunits {nsl N psl P gl L}
group nsense nfet 1.33 20 {HHH HCH} {H {spd spd vss} C {spd irh vss 1.4 20}} vss 1
group nloop nfet 1 0.5 AFSK1234 {
    A {vx vy vss 4 4} F {vy vp vx 8 1} S {vx ksu vss 16 4} K {ksu vp vss 0.42 8}
    1 {pdh vy vss} 2 {pdh ksu vss} 3 {pdh nsl vss} 4 {pdh spd vss}
} vss
close_column

# P unit lines with the weights across the middle, gate copy among the N
# sense drains, loop diode, clamps and the loop capacitor
# Each weight is two series halves, drawn V B C W about the array's centre
# with dummies (E) sized to centre the row. The 11 psl diodes make the same
# trade as the N array, with a dummy opposite their odd unit.
block nanrail_trimref_p {irh vdd irl vss psl idac gl vp wv pb wb nsl snd vy ksu enh}
group punits pfet 2 16 {OSMS SHSG SMDD DEVBCWED DSMS GSHS SMSO} {
    S {psl psl vdd} M {psl idac vdd} H {psl irh vdd} G {gl gl vdd} O {gl irl vdd}
    V {vp wv vdd 1.85 2} W {vp nsl wv 1.85 2} B {pb wb vdd 1.55 4} C {pb nsl wb 1.55 4}
    E {vdd vdd vdd 2 7}
} vdd 1
centroids punits {psl S idac M irh H gl G irl O "weight vp" VW "weight pb" BC}
group psense pfet 1.33 20 {LLL LCL} {L {snd snd vdd} C {snd gl vdd}} vdd 1
set beside [group ploop pfet 1 0.5 34U5678 {
    3 {vp vy vdd 2 4} 4 {vp vp vdd 8 4} U {pb ksu vdd 1 8}
    5 {enh vp vdd} 6 {enh psl vdd} 7 {enh snd vdd} 8 {enh gl vdd}
} vdd]
capacitor loop_cap vy vss 6 6 $beside
close_column

# loop resistor, four segments between dummies
block nanrail_trimref_r {vx vss}
resistor_row resistor 0p69 0.69 99.55 {vx vr1 vr2 vr3 vss} vss
close_column

# columns, straps, ports and checks
place_columns nanrail_trimref {nanrail_trimref_n nanrail_trimref_p nanrail_trimref_r} 1.0
join_columns {nanrail_trimref_n nanrail_trimref_p nanrail_trimref_r} \
    {vdd vss pdh enh pb idac irh irl nsl psl snd spd} 2.0
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "drc errors in magic: [drc list count total]"
set units [units]
units microns
lassign [box values] left bottom right top
units {*}$units
puts [format "area of nanrail_trimref: %.2f x %.2f um, %.0f um2" [expr {$right - $left}] [expr {$top - $bottom}] \
    [expr {($right - $left) * ($top - $bottom)}]]

# write the GDS again from a fresh Magic
# After Magic's full check in this session, GDS output drops the resistor
# implant (86/20) even with the output style reloaded, and the segments then
# read as plain poly. The cells are saved and written by a second Magic.
set folder [file normalize build/layout/nanrail_trimref_cells]
file mkdir $folder
set here [pwd]
cd $folder
writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
cd $here
exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc << "
    path search $folder
    load nanrail_trimref
    gds write [file normalize build/layout/nanrail_trimref.gds]
    quit -noprompt
"
puts "rewrote build/layout/nanrail_trimref.gds from a fresh Magic"
quit -noprompt
