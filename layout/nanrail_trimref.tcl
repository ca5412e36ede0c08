# Nanrail trim reference layout

source [file join [file dirname [info script]] columns.tcl]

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
