# Nanrail output stage layout

source [file join [file dirname [info script]] rows.tcl]

# place a cell by its origin and give its bounding box in um
proc place {name def x y {orientation 0}} {
    box values 0 0 0 0
    getcell $def $orientation child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select cell $name
    set units [units]
    units microns
    set bounds [select bbox]
    units {*}$units
    select clear
    return $bounds
}

# draw a column of via1 cuts along a strip, between y0 and y1
# The generator's strips are 0.23 um wide, so each cut gets metal1 0.085 um
# beyond it lengthwise.
proc via_column {x y0 y1} {
    for {set y [expr {$y0 + 0.3}]} {$y <= $y1 - 0.3 + 1e-6} {set y [expr {$y + 0.6}]} {
        square via1 $x $y 0.26
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

# draw a multi-finger device in its own guard ring, straps added later
# Every finger of the generator's device is w wide, and its source and
# drain strips alternate at a pitch of l + 0.29 um. The guard ring gets
# metal1 on its left and right sides, where the body strap lands.
proc fingers {name fet w l nf x y} {
    global finger
    set def [generate sky130_fd_pr__${fet}_g5v0d10v5 w $w l $l nf $nf \
        guard 1 topc 1 botc 0 viagl 100 viagr 100]
    set bounds [place $name $def $x $y]
    set pitch [expr {$l + 0.29}]
    set first [expr {$x - $nf * $pitch / 2.0}]
    if {$fet eq "pfet"} {set gate_shift 0.14} else {set gate_shift 0.12}
    set strips {}
    for {set index 0} {$index <= $nf} {incr index} {lappend strips [expr {$first + $index * $pitch}]}
    set ring [expr {$nf * $pitch / 2.0 + 0.67}]
    dict set finger($name) strips $strips
    dict set finger($name) gate [expr {$y + $w / 2.0 + $gate_shift}]
    dict set finger($name) rings [list [expr {$x - $ring}] [expr {$x + $ring}]]

    # join the gate contacts along the top
    set pad [expr {$l / 2.0 - 0.02}]
    rect m1 [expr {[lindex $strips 0] + $pitch / 2.0 - $pad}] [expr {$y + $w / 2.0 + $gate_shift - 0.115}] \
        [expr {[lindex $strips end] - $pitch / 2.0 + $pad}] [expr {$y + $w / 2.0 + $gate_shift + 0.115}]
    puts "placed $name: $nf fingers of $w/$l, [format %.3f [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] x [format %.3f [expr {[lindex $bounds 3] - [lindex $bounds 1]}]] um"
    return $bounds
}

# strap chosen strips of a finger device with metal2 between y0 and y1
# The indices pick the strips, "ring" adds both sides of the guard ring.
proc strap {name indices y0 y1 x0 x1} {
    global finger
    set strips [dict get $finger($name) strips]
    rect m2 $x0 $y0 $x1 $y1
    foreach index $indices {
        if {$index eq "ring"} {
            foreach x [dict get $finger($name) rings] {via_column $x $y0 $y1}
        } else {
            via_column [lindex $strips $index] $y0 $y1
        }
    }
}

# take a metal2 point up to metal4 and along to its net's trunk
# The via2 and via3 sit 0.7 um apart, because in Magic both lie on the
# metal3 plane and a via3 painted on a via2 replaces it. With turn, the
# metal4 first runs vertically to that height.
proc link {net x y {turn ""}} {
    global taps
    square via2 $x $y 0.32
    rect m3 [expr {$x - 0.95}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    set up [expr {$x - 0.7}]
    square via3 $up $y 0.32
    if {$turn ne ""} {
        rect m4 [expr {$up - 0.3}] [expr {min($y, $turn) - 0.3}] [expr {$up + 0.3}] [expr {max($y, $turn) + 0.3}]
        set y $turn
    }
    set trunk [trunk_x $net]
    rect m4 [expr {$trunk - 0.3}] [expr {$y - 0.3}] [expr {$up + 0.3}] [expr {$y + 0.3}]
    square via3 $trunk $y 0.32
    dict lappend taps $net $y
}

# a metal2 pad from a gate strip up to a link point
proc gate_pad {name x top} {
    global finger
    set gate [dict get $finger($name) gate]
    square via1 $x $gate 0.26
    rect m1 [expr {$x - 0.16}] [expr {$gate - 0.13}] [expr {$x + 0.16}] [expr {$gate + 0.13}]
    rect m2 [expr {$x - 0.3}] [expr {$gate - 0.2}] [expr {$x + 0.3}] [expr {$top + 0.3}]
}

# draw the clamp divider, twelve res_high_po segments across the block
# The segments lie horizontally at a 0.98 um pitch, numbered from the
# bottom. The end ones are dummies, each end tied to the guard ring by
# local interconnect, and the ten between are joined in series by metal1
# at alternate ends, so that every tap lands on the left end.
proc divider {x y} {
    set def [generate sky130_fd_pr__res_high_po_0p35 w 0.5 l 70 nx 12 wmax 0.5]
    set bounds [place divider $def $x $y 90]
    foreach index {0 1 2 3 4 5 6 7 8 9 10 11} {
        set segment($index) [expr {$y - 5.39 + 0.98 * $index}]
    }
    set left [list [expr {$x - 37.05}] [expr {$x - 34.945}]]
    set right [list [expr {$x + 34.945}] [expr {$x + 37.05}]]

    # dummies to the ring
    foreach index {0 11} {
        rect li [expr {$x - 37.65}] [expr {$segment($index) - 0.25}] [expr {$x - 36.9}] [expr {$segment($index) + 0.25}]
        rect li [expr {$x + 36.9}] [expr {$segment($index) - 0.25}] [expr {$x + 37.65}] [expr {$segment($index) + 0.25}]
    }

    # series joints
    foreach {end pairs} [list $left {2 4 6 8 10} $right {1 3 5 7 9}] {
        foreach lower $pairs {
            lassign $end x0 x1
            rect m1 $x0 [expr {$segment($lower) - 0.2}] $x1 [expr {$segment([expr {$lower + 1}]) + 0.2}]
        }
    }

    # taps to the trunks
    set tap_x [expr {$x - 36.0}]
    foreach {net index} {kt 1 kh 4 kl 6 vss 10} {
        bus $net $segment($index) $tap_x
        square via1 $tap_x $segment($index) 0.26
    }
    puts "placed divider: 12 segments of 0.5/70, [format %.3f [expr {[lindex $bounds 2] - [lindex $bounds 0]}]] x [format %.3f [expr {[lindex $bounds 3] - [lindex $bounds 1]}]] um"
    return $bounds
}

block nanrail_output {vdd vss pdrv ndrv out pdh enh tmh tmh_b ftb fbb nb pb kgp kgn kbp kbn kt kh kl}

# clamp, replicas and power-down, N side then P side
# K and P are the clamps, R and Q their replicas, B their bias lines and S
# the trim-mode switches of those, W and U the pulls that hold the clamps
# off, T the divider's top switch, C the power-down pulls.
set nsmall [group nsmall nfet 1 0.5 DKRWSBCD {
    K {kgn pdrv out} R {kgn kgn kl 4 0.5} W {tmh_b kgn vss 0.42 0.5}
    S {tmh kbp vss} B {nb kgp kbp 0.42 8} C {pdh ndrv vss 4 0.5}
} vss]
set psmall [group psmall pfet 1 0.5 DPQUTSBCD {
    P {kgp ndrv out 2 0.5} Q {kgp kh kgp 8 0.5} U {tmh kgp vdd 0.42 0.5}
    T {tmh_b kt vdd 4 0.5} S {tmh_b kgn kbn} B {pb kbn vdd 1 8} C {enh pdrv vdd 4 0.5}
} vdd]
set groups_right [expr {max([lindex $nsmall 2], [lindex $psmall 2]) + 0.85}]
set groups_top $y

# drivers side by side, bottoms level with the first group
# The generated cells are 19.06 x 32.62 um and 12.31 x 21.77 um.
set px [expr {$groups_right + 3.0 + 9.53}]
set pdrive [fingers pdrive pfet 30 1 13 $px 16.31]
set nx [expr {$px + 9.53 + 3.0 + 6.16}]
fingers ndrive nfet 19.5 1 8 $nx 10.89

# driver straps, drains on out across both, sources and rings apart
set out_strips {0 2 4 6 8 10 12}
set vdd_strips {1 3 5 7 9 11 13 ring}
strap pdrive $out_strips 2.4 5.4 [expr {$px - 10.6}] [expr {$nx + 5.5}]
strap ndrive {0 2 4 6 8} 2.4 5.4 [expr {$nx - 5.5}] [expr {$nx + 5.5}]
strap pdrive $vdd_strips 8.0 11.0 [expr {$px - 10.6}] [expr {$px + 9.3}]
strap ndrive {1 3 5 7 ring} 13.0 16.0 [expr {$nx - 6.1}] [expr {$nx + 6.1}]
link out [expr {$px - 10.3}] 3.9
link vdd [expr {$px - 10.3}] 9.5
link vss $nx 14.5
gate_pad pdrive $px [expr {[dict get $finger(pdrive) gate] + 0.8}]
link pdrv $px [expr {[dict get $finger(pdrive) gate] + 0.8}]
gate_pad ndrive $nx [expr {[dict get $finger(ndrive) gate] + 1.2}]
link ndrv $nx [expr {[dict get $finger(ndrive) gate] + 1.2}]

# Miller capacitors side by side over the divider
# The generator's limit of 30 um a side is raised, because each capacitor
# is one 34.3 um square, as in the schematic, and neither rule deck bounds it.
# The top plate takes its via3 on a central fifth only. Magic counts metal4
# over the top plate as coupled to the bottom plate, though the top plate
# lies between them, and a full cover added 103 fF to each capacitor.
set band [expr {max($groups_top, [lindex $pdrive 3]) + 2.0}]
set cap_y [expr {$band + 17.35}]
set divider_x [expr {$channel + 0.5 + 37.86}]
divider $divider_x [expr {$band + 0.9 + 6.415}]
set cap [generate sky130_fd_pr__cap_mim_m3_1 w 34.3 l 34.3 wmax 40 lmax 40 ccov 20]
set c1x [expr {$divider_x - 37.86 + 18.08 + 0.5}]
set c2x [expr {$c1x + 36.16 + 2.0}]
place ccp $cap $c1x $cap_y
place ccn $cap $c2x $cap_y
puts "placed ccp and ccn: 34.3 x 34.3 um each"

# trim-mode switches beside the capacitors
# The P switch's strips run cp, out, cn, out, cp and the N switch's cp,
# out, cn, so each capacitor gets two P fingers and one N finger. The
# generated cells are 5.45 and 3.57 um wide.
set sx [expr {$c2x + 18.08 + 2.0 + 2.725}]
fingers pswitch pfet 30 0.5 4 $sx [expr {$band + 16.31}]
set tx [expr {$sx + 2.725 + 1.5 + 1.79}]
fingers nswitch nfet 30 0.5 2 $tx [expr {$band + 16.14}]

# switch straps, each plate's own and out
set cn_y [expr {$band + 3.0}]
set out_y [expr {$band + 8.0}]
set cp_y [expr {$band + 13.0}]
set body_y [expr {$band + 18.0}]
set strap_left [expr {$c2x + 18.08 + 0.6}]
strap pswitch {2} $cn_y [expr {$cn_y + 2.0}] $strap_left [expr {$tx + 1.2}]
strap nswitch {2} $cn_y [expr {$cn_y + 2.0}] $strap_left [expr {$tx + 1.2}]
strap pswitch {1 3} $out_y [expr {$out_y + 2.0}] [expr {$sx - 2.0}] [expr {$tx + 1.2}]
strap nswitch {1} $out_y [expr {$out_y + 2.0}] [expr {$sx - 2.0}] [expr {$tx + 1.2}]
strap pswitch {0 4} $cp_y [expr {$cp_y + 2.0}] [expr {$c2x + 18.08 + 1.2}] [expr {$tx - 0.6}]
strap nswitch {0} $cp_y [expr {$cp_y + 2.0}] [expr {$tx - 1.0}] [expr {$tx - 0.6}]
strap pswitch {ring} $body_y [expr {$body_y + 2.0}] [expr {$sx - 2.5}] [expr {$sx + 2.5}]
strap nswitch {ring} $body_y [expr {$body_y + 2.0}] [expr {$tx - 1.7}] [expr {$tx + 1.7}]

# bottom plates, cn straight across and cp over the top of ccn
# The cp line comes down between ccn and the P switch, 1.3 um from the
# bottom plate of ccn.
rect m3 [expr {$c2x + 17.0}] [expr {$cn_y + 0.2}] [expr {$strap_left + 0.8}] [expr {$cn_y + 1.8}]
square via2 [expr {$strap_left + 0.45}] [expr {$cn_y + 0.5}] 0.32
square via2 [expr {$strap_left + 0.45}] [expr {$cn_y + 1.5}] 0.32
set over [expr {$cap_y + 17.35 + 2.0}]
set down [expr {$c2x + 18.08 + 1.55}]
rect m3 [expr {$c1x + 10.0}] [expr {$cap_y + 17.0}] [expr {$c1x + 11.0}] [expr {$over + 0.5}]
rect m3 [expr {$c1x + 10.0}] [expr {$over - 0.5}] [expr {$down + 0.25}] [expr {$over + 0.5}]
rect m3 [expr {$down - 0.25}] [expr {$cp_y + 0.2}] [expr {$down + 0.25}] [expr {$over + 0.5}]
square via2 $down [expr {$cp_y + 0.5}] 0.32
square via2 $down [expr {$cp_y + 1.5}] 0.32

# top plates to their trunks, fbb over the top of ccp
set ftb_y [expr {$cap_y - 10.0}]
rect m4 [expr {[trunk_x ftb] - 0.3}] [expr {$ftb_y - 0.3}] [expr {$c1x - 3.5}] [expr {$ftb_y + 0.3}]
square via3 [trunk_x ftb] $ftb_y 0.32
dict lappend taps ftb $ftb_y
set fbb_y [expr {$over + 1.4}]
rect m4 [expr {$c2x - 0.3}] [expr {$cap_y + 16.0}] [expr {$c2x + 0.3}] [expr {$fbb_y + 0.3}]
rect m4 [expr {[trunk_x fbb] - 0.3}] [expr {$fbb_y - 0.3}] [expr {$c2x + 0.3}] [expr {$fbb_y + 0.3}]
square via3 [trunk_x fbb] $fbb_y 0.32
dict lappend taps fbb $fbb_y

# switch gates, out and bodies down into the drivers' band and across
# The further right a line comes down, the lower it turns, so no two cross,
# and every turn lies clear of the drivers' own lines.
set pgate [expr {[dict get $finger(pswitch) gate] + 0.8}]
set ngate [expr {[dict get $finger(nswitch) gate] + 0.8}]
gate_pad pswitch $sx $pgate
gate_pad nswitch $tx $ngate
rect m2 [expr {$tx - 0.3}] [expr {$ngate - 0.3}] [expr {$tx + 0.6}] [expr {$ngate + 0.3}]
link tmh $sx $pgate 29.5
link vdd [expr {$sx + 1.9}] [expr {$body_y + 1.0}] 27.5
link out [expr {$sx + 3.6}] [expr {$out_y + 1.0}] 25.5
link tmh_b [expr {$tx + 0.3}] $ngate 18.0
link vss [expr {$tx + 1.5}] [expr {$body_y + 1.0}] 12.0

# trunks, ports, checks and area
finish {kgp kgn kbp kbn kt kh kl}
quit -noprompt
