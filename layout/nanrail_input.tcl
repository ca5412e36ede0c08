# Nanrail input stage layout

# floorplan in um
set trunks {inp inn cmn cmp smn smp csn csp nb pb nsl psl vdd vss dnp dnn dpp dpn snd spd}
set trunk_pitch 0.9
set channel [expr {[llength $trunks] * $trunk_pitch + 1.0}]
set gap 3.0
set bus_pitch 0.8
set y 0.0
set taps [dict create]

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
    return [expr {0.5 + [lsearch $trunks $net] * $trunk_pitch}]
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
    global devices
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
        load nanrail_input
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
proc group {name fet w l rows nets ring_net} {
    global y channel gap bus_pitch
    set pitch [expr {$l + 1.5}]
    set diff_end [expr {$l / 2.0 + 0.29}]
    set strip [expr {$l / 2.0 + 0.145}]
    lassign [device $fet $w $l] def offset
    if {$fet eq "pfet"} {set well 0.6} else {set well 0.0}
    dict set nets D [list $ring_net $ring_net $ring_net]

    # stack ring, then buses, row and buses for each row, then ring
    # Gate buses run above a row and drain and source buses below it.
    # A terminal on the ring net (every dummy D, the tail and P pair sources)
    # goes straight to the ring where no other row is in the way, which saves
    # a bus and closes the dummies.
    set ring_bottom [expr {$y + $well + 0.25}]
    set bus_y [expr {$ring_bottom + 1.2}]
    set placed {}
    foreach pattern $rows {
        set inner_bottom [expr {[llength $placed] > 0}]
        set inner_top [expr {[llength $placed] < [llength $rows] - 1}]
        set top {}
        set bottom {}
        foreach letter [split $pattern ""] {
            lassign [dict get $nets $letter] gate drain source
            if {($gate ne $ring_net || $inner_top) && $gate ni $top} {lappend top $gate}
            foreach net [list $drain $source] {
                if {($net ne $ring_net || $inner_bottom) && $net ni $bottom} {lappend bottom $net}
            }
        }
        set below {}
        set above {}
        foreach net [lreverse $bottom] {
            dict set below $net $bus_y
            set bus_y [expr {$bus_y + $bus_pitch}]
        }
        set row_y [expr {$bus_y - $bus_pitch + 1.0 + $w / 2.0}]
        set bus_y [expr {$row_y + $w / 2.0 + 1.0}]
        foreach net $top {
            dict set above $net $bus_y
            set bus_y [expr {$bus_y + $bus_pitch}]
        }
        lappend placed [list $pattern $row_y $below $above]
    }
    set ring_top [expr {$bus_y - $bus_pitch + 1.2}]
    set ring_left [expr {$channel + $well + 0.25}]
    set first [expr {$ring_left + 1.25 + $diff_end}]
    set count [tcl::mathfunc::max {*}[lmap pattern $rows {string length $pattern}]]
    set ring_right [expr {$first + ($count - 1) * $pitch + $diff_end + 1.25}]

    # place devices, drain strip left and source strip right
    set index 0
    foreach row $placed {
        lassign $row pattern row_y below above
        set column 0
        foreach letter [split $pattern ""] {
            lassign [dict get $nets $letter] gate drain source
            set x [expr {$first + $column * $pitch}]
            incr column
            box values 0 0 0 0
            getcell $def child 0 0 parent [grid $x]um [grid [expr {$row_y - $offset}]]um
            identify ${name}_[incr index]

            set top_y [expr {$row_y + $w / 2.0 + 0.25}]
            if {![dict exists $above $gate]} {
                rect m1 [expr {$x - 0.25}] $top_y [expr {$x + 0.25}] $ring_top
            } else {
                set to [dict get $above $gate]
                rect m1 [expr {$x - 0.25}] $top_y [expr {$x + 0.25}] [expr {$to + 0.2}]
                square via1 $x $to 0.26
            }
            foreach net [list $drain $source] side {-1 1} {
                set xs [expr {$x + $side * $strip}]
                set start [expr {$row_y - $w / 2.0 + 0.3}]
                if {![dict exists $below $net]} {
                    rect m1 [expr {$xs - 0.18}] $ring_bottom [expr {$xs + 0.18}] $start
                } else {
                    set to [dict get $below $net]
                    rect m1 [expr {$xs - 0.18}] [expr {$to - 0.2}] [expr {$xs + 0.18}] $start
                    square via1 $xs $to 0.26
                }
            }
        }

        # run the row's buses out to the trunks
        set last [expr {$first + ($column - 1) * $pitch}]
        foreach net [dict keys $below] {bus $net [dict get $below $net] [expr {$last + $strip}]}
        foreach net [dict keys $above] {bus $net [dict get $above $net] $last}
    }

    # draw the ring and tie it to its trunk
    if {$fet eq "pfet"} {
        ring $ring_left $ring_bottom $ring_right $ring_top mvnsd mvnsc
        rect nwell [expr {$ring_left - 0.25 - $well}] $y \
            [expr {$ring_right + 0.25 + $well}] [expr {$ring_top + 0.25 + $well}]
    } else {
        ring $ring_left $ring_bottom $ring_right $ring_top mvpsd mvpsc
    }
    set row_y [lindex $placed 0 1]
    bus $ring_net $row_y $ring_left
    square via1 $ring_left $row_y 0.26

    # report and step up
    puts "placed $name: $index devices, [grid [expr {$ring_right - $ring_left + 0.5 + 2 * $well}]] x [grid [expr {$ring_top + 0.25 + $well - $y}]] um"
    set y [expr {$ring_top + 0.25 + $well + $gap}]
}

drc off
load nanrail_input -silent

# N side in the substrate
group nstail nfet 1 20 {DAAD DAAD DAAD DAAD DAAD DAD} {A {nsl csn vss}} vss
group nsense nfet 0.94 8 DABBAD {A {inp snd csn} B {inn snd csn}} vss
group ntail nfet 10 4 DABABABAD {A {nb cmn vss} B {nb smn vss}} vss
group nmon  nfet 18.75 8 DABBAD {A {inp cmp smn} B {inn cmp smn}} vss
group npair nfet 6.25 8 DABBAD {A {inp dnp cmn} B {inn dnn cmn}} vss

# P side, one well a group
group ppair pfet 15 6 DABBAD {A {inp dpp cmp} B {inn dpn cmp}} cmp
group pmon  pfet 22.5 6 DABBAABBAD {A {inp cmn smp} B {inn cmn smp}} smp
group ptail pfet 12.5 4 DAABBAABBAABBAAD {A {pb cmp vdd} B {pb smp vdd}} vdd
group psense pfet 2.46 5.5 DABBAD {A {inp spd csp} B {inn spd csp}} csp
group pstail pfet 2 16 {DAAAD DAAAD DAAAD DAAD} {A {psl csp vdd}} vdd

# draw trunks and label ports
foreach net $trunks {
    set ys [lsort -real [dict get $taps $net]]
    set x [trunk_x $net]
    set low [expr {[lindex $ys 0] - 0.4}]
    rect m3 [expr {$x - 0.225}] $low [expr {$x + 0.225}] [expr {[lindex $ys end] + 0.4}]
    if {$net ni {cmn cmp smn smp csn csp}} {
        box values [grid [expr {$x - 0.2}]]um [grid $low]um [grid [expr {$x + 0.2}]]um [grid [expr {$low + 0.4}]]um
        label $net c m3
    }
}

# check and write
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
puts "drc errors in magic: $errors"
file mkdir build/layout
gds write build/layout/nanrail_input.gds
puts "wrote build/layout/nanrail_input.gds"
quit -noprompt
