# Nanrail trim reference layout

source [file join [file dirname [info script]] rows.tcl]

# find a net's trunk at its own place in the channel
# Nets whose taps never overlap in height share a place.
proc trunk_x {net} {
    global trunk_at
    if {![dict exists $trunk_at $net]} {error "no trunk for net $net"}
    return [dict get $trunk_at $net]
}

# draw a row of single-finger devices turned upright, in one tap ring
# Each letter of the pattern is a device, and nets maps it to its gate, its
# top and bottom strips, its width and length, and a lift above the row's
# floor. Turned by 90 degrees, a device has its strips at its two ends and its
# gate contact along its right side, so the gate lines run across the row in
# metal2, one height a net, and the strips rise in metal1 to buses above and
# below the row. A strip on the ring net goes straight to the ring, and D is
# a 1/20 dummy with every terminal on the ring net. Short devices are lifted
# so that their gate contacts meet lines of their own.
proc urow {name fet pattern nets ring_net} {
    global y channel placement
    if {$fet eq "pfet"} {set well 0.6} else {set well 0.0}
    dict set nets D [list $ring_net $ring_net $ring_net 1 20 0]

    # list the buses above and below
    set top {}
    set bottom {}
    foreach letter [split $pattern ""] {
        lassign [dict get $nets $letter] gate high low
        if {$high ne $ring_net && $high ni $top} {lappend top $high}
        if {$low ne $ring_net && $low ni $bottom} {lappend bottom $low}
    }
    set ring_bottom [expr {$y + $well + 0.25}]
    set below [dict create]
    set bus_y [expr {$ring_bottom + 1.2}]
    foreach net $bottom {
        dict set below $net $bus_y
        set bus_y [expr {$bus_y + 0.7}]
    }
    set floor [expr {[llength $bottom] ? $bus_y - 0.7 + 1.0 : $ring_bottom + 1.2}]

    # place the devices along the row
    set ring_left [expr {$channel + $well + 0.25}]
    set x [expr {$ring_left + 0.9}]
    set ceiling $floor
    set devices {}
    set index 0
    set placement($name) {}
    foreach letter [split $pattern ""] {
        lassign [dict get $nets $letter] gate high low w l lift
        set def [generate sky130_fd_pr__${fet}_g5v0d10v5 w $w l $l nf 1 guard 0 topc 1 botc 0]
        set half [expr {$w / 2.0 + 0.285}]
        set xc [expr {$x + $half}]
        set yc [expr {$floor + $lift + $l / 2.0 + 0.29}]
        box values 0 0 0 0
        getcell $def 90 child 0 0 parent [grid $xc]um [grid $yc]um
        identify ${name}_[incr index]
        lappend placement($name) $letter $xc $yc
        set x [expr {$xc + $half + 0.3}]
        set ceiling [expr {max($ceiling, $yc + $l / 2.0 + 0.29)}]
        lappend devices [list $letter $gate $high $low $w $l $xc $yc]
    }
    set ring_right [expr {$x - 0.3 + 0.9}]

    # buses above the row, and the ring
    set above [dict create]
    set bus_y [expr {$ceiling + 1.0}]
    foreach net $top {
        dict set above $net $bus_y
        set bus_y [expr {$bus_y + 0.7}]
    }
    set ring_top [expr {[llength $top] ? $bus_y - 0.7 + 1.2 : $ceiling + 1.2}]

    # give each gate net a line inside the contacts of all its devices
    set spans [dict create]
    foreach device $devices {
        lassign $device letter gate high low w l xc yc
        set reach [expr {max(0.0, $l / 2.0 - 0.35)}]
        set low_y [expr {$yc - $reach}]
        set high_y [expr {$yc + $reach}]
        if {[dict exists $spans $gate]} {
            lassign [dict get $spans $gate] other_low other_high
            set low_y [expr {max($low_y, $other_low)}]
            set high_y [expr {min($high_y, $other_high)}]
        }
        dict set spans $gate [list $low_y $high_y]
    }
    set lines [dict create]
    set taken {}
    set order {}
    dict for {net range} $spans {lappend order [list $net {*}$range [expr {[lindex $range 1] - [lindex $range 0]}]]}
    foreach entry [lsort -real -index 3 $order] {
        lassign $entry net low_y high_y
        set line $low_y
        set moved 1
        while {$moved} {
            set moved 0
            foreach other $taken {
                if {abs($other - $line) < 0.7 - 1e-6} {
                    set line [expr {$other + 0.7}]
                    set moved 1
                }
            }
        }
        if {$line > $high_y + 1e-6} {error "no gate line for $net in $name"}
        lappend taken $line
        dict set lines $net $line
    }

    # connect every device
    set far [dict create]
    foreach device $devices {
        lassign $device letter gate high low w l xc yc
        set strip [expr {$xc - 0.155}]
        set contact [expr {$xc + $w / 2.0 + 0.065}]
        set line [dict get $lines $gate]
        square via1 $contact $line 0.26
        rect m1 [expr {$contact - 0.13}] [expr {$line - 0.16}] [expr {$contact + 0.13}] [expr {$line + 0.16}]
        dict lappend far gate:$gate $contact
        set top_strip [expr {$yc + $l / 2.0 + 0.145}]
        set bottom_strip [expr {$yc - $l / 2.0 - 0.145}]
        if {$high eq $ring_net} {
            rect m1 [expr {$strip - 0.13}] $top_strip [expr {$strip + 0.13}] $ring_top
        } else {
            set to [dict get $above $high]
            rect m1 [expr {$strip - 0.13}] $top_strip [expr {$strip + 0.13}] [expr {$to + 0.16}]
            square via1 $strip $to 0.26
            dict lappend far top:$high $strip
        }
        if {$low eq $ring_net} {
            rect m1 [expr {$strip - 0.13}] $ring_bottom [expr {$strip + 0.13}] $bottom_strip
        } else {
            set to [dict get $below $low]
            rect m1 [expr {$strip - 0.13}] [expr {$to - 0.16}] [expr {$strip + 0.13}] $bottom_strip
            square via1 $strip $to 0.26
            dict lappend far bottom:$low $strip
        }
    }

    # run the lines and buses out to the trunks
    dict for {key xs} $far {
        lassign [split $key :] kind net
        set end [lindex [lsort -real $xs] end]
        switch $kind {
            gate {bus $net [dict get $lines $net] $end}
            top {bus $net [dict get $above $net] $end}
            bottom {bus $net [dict get $below $net] $end}
        }
    }

    # draw the ring and its well, and tie it to its trunk
    if {$fet eq "pfet"} {
        rect nwell [expr {$ring_left - 0.25 - $well}] $y \
            [expr {$ring_right + 0.25 + $well}] [expr {$ring_top + 0.25 + $well}]
        ring $ring_left $ring_bottom $ring_right $ring_top mvnsd mvnsc
    } else {
        ring $ring_left $ring_bottom $ring_right $ring_top mvpsd mvpsc
    }
    set tie [expr {$ring_bottom + 0.5}]
    bus $ring_net $tie $ring_left
    square via1 $ring_left $tie 0.26

    puts "placed $name: $index devices, [grid [expr {$ring_right - $ring_left + 0.5 + 2 * $well}]] x [grid [expr {$ring_top + 0.25 + $well - $y}]] um"
    set y [expr {$ring_top + 0.25 + $well}]
    return [list $ring_left $ring_bottom $ring_right $ring_top]
}

# print each set's centroid against the centre of the sets together
proc centroids {name sets} {
    global placement
    set members [join [lmap {label letters} $sets {set letters}] ""]
    set count 0
    set sum_x 0.0
    foreach {letter x y} $placement($name) {
        if {[string first $letter $members] < 0} continue
        incr count
        set sum_x [expr {$sum_x + $x}]
    }
    set centre [expr {$sum_x / $count}]
    foreach {label letters} $sets {
        set units 0
        set dx 0.0
        foreach {letter x y} $placement($name) {
            if {[string first $letter $letters] < 0} continue
            incr units
            set dx [expr {$dx + $x - $centre}]
        }
        set dx [expr {$dx / $units}]
        puts [format "centroid %-12s %2d units, dx %+.3f um" $label $units [expr {abs($dx) < 5e-4 ? 0.0 : $dx}]]
    }
}

# draw the loop resistor across the block, six res_high_po segments turned flat
# The segments lie at a 1.17 um pitch, numbered from the bottom. The end ones
# are dummies, each end tied to the generator's guard ring by local
# interconnect, and the four between are joined in series by metal1 at
# alternate ends, so that both chain ends land on the left. The vss end is
# tied to the ring as well.
proc resistor {x y} {
    set def [generate sky130_fd_pr__res_high_po_0p69 w 0.69 l 99.55 nx 6]
    box values 0 0 0 0
    getcell $def 90 child 0 0 parent [grid $x]um [grid $y]um
    identify resistor
    foreach index {0 1 2 3 4 5} {
        set segment($index) [expr {$y - 2.925 + 1.17 * $index}]
    }
    set left [list [expr {$x - 51.825}] [expr {$x - 49.72}]]
    set right [list [expr {$x + 49.72}] [expr {$x + 51.825}]]

    # dummies and the vss end to the ring
    foreach index {0 5} {
        rect li [expr {$x - 52.425}] [expr {$segment($index) - 0.25}] [expr {$x - 51.675}] [expr {$segment($index) + 0.25}]
        rect li [expr {$x + 51.675}] [expr {$segment($index) - 0.25}] [expr {$x + 52.425}] [expr {$segment($index) + 0.25}]
    }
    rect li [expr {$x - 52.425}] [expr {$segment(4) - 0.25}] [expr {$x - 51.675}] [expr {$segment(4) + 0.25}]

    # series joints
    foreach {end pairs} [list $right {1 3} $left {2}] {
        foreach lower $pairs {
            lassign $end x0 x1
            rect m1 $x0 [expr {$segment($lower) - 0.2}] $x1 [expr {$segment([expr {$lower + 1}]) + 0.2}]
        }
    }

    # chain ends to the trunks
    set tap_x [expr {$x - 50.775}]
    foreach {net index} {vx 1 vss 4} {
        bus $net $segment($index) $tap_x
        square via1 $tap_x $segment($index) 0.26
    }
    puts "placed resistor: 4 segments of 0.69/99.55 and 2 dummies"
}


# channel places, shared where the nets lie apart in height
block nanrail_trimref {vss vdd pb nsl psl gl irh vy vp ksu vx idac spd irl pdh snd enh wv wb}
set places {vss vdd pb nsl psl gl irh vy vp ksu {vx idac} {spd irl} {pdh snd} enh wv wb}
set trunk_at [dict create]
set index 0
foreach place $places {
    foreach net $place {dict set trunk_at $net [expr {0.5 + $index * 0.9}]}
    incr index
}
set channel [expr {$index * 0.9 + 0.1}]

# loop resistor along the bottom
set y 0.0
resistor [expr {$channel + 0.5 + 52.6}] 4.2
set y 9.2

# N unit lines, sense drains with the high-gate copy, loop and clamps
# The 24 N units lie N P N P ... L L ... P N about the row's centre. The two
# lines of 11 cannot both be symmetric, so one unit of each sits beside the
# gl pair and each centroid lies 0.14 of a pitch from the centre.
set nrow [urow nunits nfet DNPNPNPNPNPNLLPPNPNPNPNPNDHHCHHHASFK1234 {
    N {nsl nsl vss 1 20 0} P {nsl psl vss 1 20 0} L {nsl gl vss 1 20 0}
    H {spd spd vss 1.33 20 0} C {spd irh vss 1.4 20 0}
    A {vx vy vss 4 4 0} S {vx ksu vss 16 4 0} F {vy vp vx 8 1 0} K {ksu vp vss 0.42 8 0}
    1 {pdh vy vss 1 0.5 1.5} 2 {pdh ksu vss 1 0.5 1.5} 3 {pdh nsl vss 1 0.5 1.5} 4 {pdh spd vss 1 0.5 1.5}
} vss]
centroids nunits {nsl N psl P gl L}
centroids nunits {spd H "high copy" C}
set y [expr {$y + 1.0}]

# P unit lines with the weights at the centre, sense drains with the
# low-gate copy, loop diode, kick source and clamps
# Every P set pairs about the centre unit, and each weight is two series
# halves drawn V B C W about it. The sense drains, the loop diode and the
# kick source turn their vdd strip to the top, so that their drains share
# the tracks below the row with the weights.
urow punits pfet SMSHSGSOSMVBSCWMSOSGSHSMSLLYLLL34U5678 {
    S {psl psl vdd 2 16 0} M {psl idac vdd 2 16 0} H {psl irh vdd 2 16 0}
    G {gl gl vdd 2 16 0} O {gl irl vdd 2 16 0}
    V {vp wv vdd 1.85 2 0} W {vp wv nsl 1.85 2 0} B {pb wb vdd 1.55 4 0} C {pb wb nsl 1.55 4 0}
    L {snd vdd snd 1.33 20 0} Y {snd vdd gl 1.33 20 0}
    3 {vp vdd vy 2 4 0} 4 {vp vdd vp 8 4 0} U {pb vdd ksu 1 8 0}
    5 {enh vp vdd 1 0.5 1.5} 6 {enh psl vdd 1 0.5 1.5} 7 {enh snd vdd 1 0.5 1.5} 8 {enh gl vdd 1 0.5 1.5}
} vdd
centroids punits {psl S idac M irh H gl G irl O "weight vp" VW "weight pb" BC}
centroids punits {snd L "low copy" Y}

# loop capacitor right of the N row
capacitor loop_cap vy vss 6 6 [list 0 [expr {[lindex $nrow 1] + 2.0}] [lindex $nrow 2]]

# trunks, ports, checks and area
finish {vy vp ksu vx gl wv wb}
quit -noprompt
