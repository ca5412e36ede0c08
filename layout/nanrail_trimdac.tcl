# Nanrail trim DAC layouts

source [file join [file dirname [info script]] rows.tcl]

# wrap a unit pattern in dummies
proc border {rows} {
    set width [expr {[string length [lindex $rows 0]] + 2}]
    set edge [string repeat D $width]
    return [list $edge {*}[lmap row $rows {string cat D $row D}] $edge]
}

# map the unit letters to their nets, R reference, F fixed, digits the bits
proc unit_nets {bits} {
    set nets [dict create R {iref iref vss} F {iref ib_drain vss}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set nets $bit [list iref bit${bit}_drain vss]
    }
    return $nets
}

# map the switch letters to their nets, the sign bit through its inverter
proc switch_nets {bits} {
    set sign [expr {$bits - 1}]
    set nets [dict create F {vdd ib ib_drain} S [list t$sign t${sign}_b vss]]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set control [expr {$bit == $sign ? "t${bit}_b" : "t$bit"}]
        dict set nets $bit [list $control ia bit${bit}_drain]
    }
    return $nets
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

# mid-supply DAC
block nanrail_trimdac {
    vdd vss pdh tmh iref t5 t4 t3 t2 t1 t0 ia ib
    t5_b kick ib_drain half_drain half_stack
    bit5_drain bit4_drain bit3_drain bit2_drain bit1_drain bit0_drain
}

# switches, sign inverter, clamp and kick in a row, capacitor beside them
# H switches the half unit onto ib in trim mode, S is the sign inverter's
# pull-down, C the clamp and K the kick's pull-down.
set beside [group switches nfet 0.42 0.5 D543210FHDSCK [dict merge [switch_nets 6] {
    H {tmh ib half_drain} C {pdh iref vss 1 0.5} K {pdh kick vss 0.42 1}
}] vss]
group pfets pfet 0.84 0.5 SK {S {t5 t5_b vdd} K {pdh kick vdd 1 0.5}} vdd
capacitor kick_cap kick iref 17 17 $beside

# unit array, rows from the top
# Every set is point-symmetric about bit 0 in the centre, so the sign bit,
# the lower bits together, the reference and the fixed side share one
# centroid. The half unit is its two series units, T above B, and the six
# places left over are dummies at the sides.
set pattern {
    DF5F5R45D
    5RFR45RF5
    34R4R323R
    RF1FRFRFF
    52F5F5B4F
    RF5F5R5FR
    544535R54
    DRFR0RFRD
    45R535445
    RF5R5F5FR
    F4T5F5F25
    FFRFRF1FR
    R323R4R43
    5FR54RFR5
    D54R5F5FD
}
group units nfet 0.42 12 [border [lreverse $pattern]] [dict merge [unit_nets 6] {
    T {iref half_drain half_stack} B {iref half_stack vss}
}] vss 1
centroids units {
    reference R fixed F half TB bit5 5 bit4 4 bit3 3 bit2 2 bit1 1 bit0 0 "bits 4 to 0" 43210
}
finish {t5_b kick ib_drain half_drain half_stack bit5_drain bit4_drain bit3_drain bit2_drain bit1_drain bit0_drain}

# rail DAC
block nanrail_raildac {
    vdd vss pdh iref t4 t3 t2 t1 t0 ia ib
    t4_b ib_drain bit4_drain bit3_drain bit2_drain bit1_drain bit0_drain
}

# switches, sign inverter and clamp in a row
group switches nfet 0.42 0.5 D43210FDSC [dict merge [switch_nets 5] {C {pdh iref vss 1 0.5}}] vss
group pfets pfet 0.84 0.5 S {S {t4 t4_b vdd}} vdd

# unit array, rows from the top, point-symmetric about bit 0
set pattern {
    43R2FR4
    F4R4F3F
    FRFR41R
    R3F4F34
    2R404R2
    43F4F3R
    R14RFRF
    F3F4R4F
    4RF2R34
}
group units nfet 0.42 12 [border [lreverse $pattern]] [unit_nets 5] vss 1
centroids units {
    reference R fixed F bit4 4 bit3 3 bit2 2 bit1 1 bit0 0 "bits 3 to 0" 3210
}
finish {t4_b ib_drain bit4_drain bit3_drain bit2_drain bit1_drain bit0_drain}
quit -noprompt
