# Nanrail bias layout

source [file join [file dirname [info script]] rows.tcl]

# place a cell by its origin
proc place {name def x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# find a net's trunk at its own place in the channel
# Nets whose taps never overlap in height share a place.
proc trunk_x {net} {
    global trunk_at
    if {![dict exists $trunk_at $net]} {error "no trunk for net $net"}
    return [dict get $trunk_at $net]
}

# run a metal2 bus from a trunk to x_end on either side of the channel
proc run {net y x_end} {
    global taps
    set x [trunk_x $net]
    rect m2 [expr {min($x, $x_end) - 0.3}] [expr {$y - 0.23}] [expr {max($x, $x_end) + 0.3}] [expr {$y + 0.23}]
    square via2 $x $y 0.32
    dict lappend taps $net $y
}

# drop a via1 from a bus onto a strip
proc land {x y} {
    square via1 $x $y 0.26
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# draw a row of multi-finger devices out from one side of the channel
# Each device is {name fet w l gate body strips}, its strips listed from the
# channel out, so that it has one finger fewer than strips, and every device
# keeps the generator's own guard ring on its body net. The strip buses cross
# the devices in metal2 inside the diffusion, each net on its own track, and
# the gate lines run above the row. The gate nets must be grouped along the
# row, so that no gate riser crosses another gate's line.
proc frow {side devices} {
    global y channel_left channel_right
    set half_height 0.0
    foreach device $devices {
        lassign $device name fet w
        set half_height [expr {max($half_height, $w / 2.0 + ($fet eq "pfet" ? 1.31 : 1.135))}]
    }
    set yc [expr {$y + $half_height}]
    set x [expr {$side > 0 ? $channel_right + 0.5 : $channel_left - 0.5}]

    # place the devices, apart where their wells or types differ
    set placed {}
    set previous {}
    foreach device $devices {
        lassign $device name fet w l gate body strips
        if {$previous ne ""} {
            lassign $previous previous_fet previous_body
            if {$previous_fet ne $fet} {
                set x [expr {$x + $side * 1.5}]
            } elseif {$fet eq "pfet" && $previous_body ne $body} {
                set x [expr {$x + $side * 2.5}]
            }
        }
        set nf [expr {[llength $strips] - 1}]
        set pitch [expr {$l + 0.29}]
        set half [expr {$nf * $pitch / 2.0 + ($fet eq "pfet" ? 1.145 : 0.995)}]
        set xc [expr {$x + $side * $half}]
        set def [generate sky130_fd_pr__${fet}_g5v0d10v5 w $w l $l nf $nf \
            guard 1 topc 1 botc 0 viagl 100 viagr 100]
        place $name $def $xc $yc
        set x [expr {$x + $side * 2.0 * $half}]
        set xs {}
        for {set index 0} {$index <= $nf} {incr index} {
            lappend xs [expr {$xc - $side * ($nf * $pitch / 2.0 - $index * $pitch)}]
        }
        set ring_x [expr {$xc - $side * ($nf * $pitch / 2.0 + 0.67)}]
        set gate_y [expr {$yc + $w / 2.0 + ($fet eq "pfet" ? 0.14 : 0.12)}]
        set pad [expr {$l / 2.0 - 0.02}]
        set low [expr {min([lindex $xs 0], [lindex $xs end])}]
        set high [expr {max([lindex $xs 0], [lindex $xs end])}]
        rect m1 [expr {$low + $pitch / 2.0 - $pad}] [expr {$gate_y - 0.115}] \
            [expr {$high - $pitch / 2.0 + $pad}] [expr {$gate_y + 0.115}]
        lappend placed [list $name $w $gate $body $strips $xs $ring_x $gate_y \
            [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]]
        set previous [list $fet $body]
        puts "placed $name: $nf fingers of $w/$l"
    }

    # find each net's landings and its farthest device
    set lands [dict create]
    set last [dict create]
    set index 0
    foreach device $placed {
        lassign $device name w gate body strips xs ring_x
        foreach net $strips strip $xs {dict lappend lands $net $strip}
        dict lappend lands $body $ring_x
        foreach net [concat $strips [list $body]] {dict set last $net $index}
        incr index
    }

    # give each strip net a track, the narrowest window first
    # A track lies inside the diffusion of every device that it lands on, and
    # under the gate riser of every device that it passes.
    set windows {}
    dict for {net xs} $lands {
        set low -1e9
        set high 1e9
        set index 0
        foreach device $placed {
            lassign $device name w gate body strips
            if {$index > [dict get $last $net]} break
            if {$net in $strips || $net eq $body} {
                set low [expr {max($low, $yc - $w / 2.0 + 0.1)}]
            }
            set high [expr {min($high, $yc + $w / 2.0 - 0.5)}]
            incr index
        }
        lappend windows [list $net $low $high]
    }
    set used {}
    foreach window [lsort -real -index 2 [lsort -real -decreasing -index 1 $windows]] {
        lassign $window net low high
        set step [expr {int(ceil(($low - $yc) / 0.7 - 1e-6))}]
        while {$yc + $step * 0.7 <= $high + 1e-6 && ($step in $used || [blocked [expr {$yc + $step * 0.7}] $net])} {incr step}
        if {$yc + $step * 0.7 > $high + 1e-6} {error "no track for $net in the row at $yc"}
        lappend used $step
        set track [expr {$yc + $step * 0.7}]
        set xs [dict get $lands $net]
        set far [lindex [lsort -real $xs] [expr {$side > 0 ? "end" : 0}]]
        run $net $track $far
        foreach strip [lsort -unique -real $xs] {land $strip $track}
    }

    # raise each gate to its line above the row
    set gates {}
    set lines {}
    set order -1
    set line_y [expr {$yc + $half_height + 0.45}]
    foreach device $placed {
        lassign $device name w gate
        if {$gate in $gates} continue
        lappend gates $gate
        while {[blocked $line_y $gate]} {set line_y [expr {$line_y + 0.7}]}
        lappend lines $line_y
        set line_y [expr {$line_y + 0.7}]
    }
    set gates {}
    foreach device $placed {
        lassign $device name w gate body strips xs ring_x gate_y gate_x
        if {$gate ni $gates} {lappend gates $gate}
        set line [lsearch -exact $gates $gate]
        if {$line < $order} {error "gate $gate of $name is not grouped along its row"}
        set order $line
        set line_y [lindex $lines $line]
        land $gate_x $gate_y
        rect m2 [expr {$gate_x - 0.23}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.23}] [expr {$line_y + 0.23}]
        run $gate $line_y $gate_x
    }
    set y [expr {[lindex $lines end] + 0.23}]
}

# tell whether a left bus of net at height y would meet a right bus in the channel
# A right bus runs from its trunk to the right, so it meets the left buses of
# every net whose trunk lies at or right of its own.
proc blocked {y net} {
    global right_buses
    foreach {other other_y} $right_buses {
        if {$other eq $net && abs($other_y - $y) < 0.001} continue
        if {[trunk_x $other] <= [trunk_x $net] + 0.01 && abs($other_y - $y) < 0.69} {return 1}
    }
    return 0
}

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

# channel places, shared where the nets lie apart in height
block nanrail_bias {pr p5 rcp vss vdd nb pb nf casn casp abp abn rs rcn su pdh enh n5 sux}
set places {{pr p5} rcp vss vdd nb pb nf casn casp abp abn rs rcn su {pdh enh} {n5 sux}}
set trunk_at [dict create]
set index 0
foreach place $places {
    foreach net $place {dict set trunk_at $net [expr {0.5 + $index * 0.9}]}
    incr index
}
set channel_left 0.0
set channel_right [expr {$index * 0.9 + 0.1}]
set gap 1.0

# resistor segments, N class-AB copies and clamps, start-up apart, P clamps
set channel [expr {$channel_right + 0.25}]
set y 0.0
resistor_row resistor 1p41 1.41 13.31 {rs r1 r2 r3 vss} vss
group nmisc nfet 2 1 KLMMMMM {K {casn casn rcn 4 1} L {n5 n5 vss 3.4 1} M {abn abn n5 4 1}} vss
group nclamp nfet 2 0.5 1234 {1 {pdh nb vss} 2 {pdh nf vss} 3 {pdh casn vss} 4 {pdh abn vss}} vss
group nstart nfet 2 1 DSUED {S {nb su vss} U {su pb sux} E {enh sux vss}} vss
group pmisc pfet 2 0.5 567R {5 {enh pb vdd} 6 {enh casp vdd} 7 {enh abp vdd} R {enh su vdd 1 1}} vdd

# keep the right side's bus heights
set right_buses {}
dict for {net ys} $taps {foreach bus_y $ys {lappend right_buses $net $bus_y}}

# fold and cascode references, the long N devices
# The fold unit diode and the two fold units of the cascode replica share
# one diffusion (F C C), and the two NMOS sources of the P cascode replicas
# on nb stand beside it.
set y 0.0
frow -1 {
    {xmcp5 nfet 16 16 nb vss {pr vss}}
    {xmcp1 nfet 14.4 16 nb vss {casp vss}}
    {xmf2_mcn3 nfet 15 15 nf vss {nf vss rcn vss}}
}
set y [expr {$y + 1.2}]

# P cascode replicas, then the P mirror A B B A between the halves of the casn source
frow -1 {
    {xmcp4_mcp3 pfet 20 20 pr vdd {pr vdd rcp}}
    {xmcn1_left pfet 9 4 pb vdd {casn vdd casn}}
    {xm3_m4 pfet 10 4 pb vdd {nb vdd pb vdd nb}}
    {xmcn1_right pfet 9 4 pb vdd {casn vdd casn}}
}
set y [expr {$y + 1.5}]

# N mirror B B A B B, NMOS unit on abp, then the P units, class-AB copies and the cascode replica
# The M units of the beta multiplier lie in two pairs either side of the
# reference unit, so both sides share one centroid.
frow -1 {
    {xm2_left nfet 8 4 nb vss {rs pb rs}}
    {xm1 nfet 8 4 nb vss {nb vss}}
    {xm2_right nfet 8 4 nb vss {rs pb rs}}
    {xmp5s nfet 8 4 nb vss {abp vss}}
    {xmf1_mn5s pfet 10 4 pb vdd {nf vdd abn vdd nf}}
    {xmp5a pfet 8.5 1 p5 vdd {p5 vdd}}
    {xmcap pfet 6 6 su vdd {vdd vdd}}
    {xmp5b pfet 10 1 abp p5 {abp p5 abp p5 abp}}
    {xmcp2 pfet 4 2 casp rcp {casp rcp}}
}

# trunks, ports, checks and area
finish {pr p5 rcp rs rcn su n5 sux}
quit -noprompt
