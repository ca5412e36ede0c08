# Nanrail bias layout

source [file join [file dirname [info script]] columns.tcl]

set columns [dict create]
set placed_at [dict create]

# beta multiplier, fold and cascode references in the substrate
block nanrail_bias_n {vss nb pb rs abp nf rcn pr casp}
resistor_row resistor 1p41 1.41 13.31 {rs r1 r2 r3 vss} vss
group nmirror nfet 8 4 DDBBABBSD {A {nb nb vss} B {nb pb rs} S {nb abp vss}} vss
centroids nmirror {xm1 A xm2 B}
group nfold nfet 15 15 {FCC PQ} {
    F {nf nf vss} C {nf rcn vss} P {nb pr vss 16 16} Q {nb casp vss 14.4 16}
} vss 1
close_column

# PMOS mirror and units on pb, P cascode references, class-AB P copy and clamps
block nanrail_bias_p {vdd pb nb nf abn casn pr rcp p5 enh casp abp}
group pmirror pfet 10 4 DCFABBANCD {
    A {pb nb vdd} B {pb pb vdd} F {pb nf vdd 20 4} N {pb abn vdd 20 4} C {pb casn vdd 18 4}
} vdd
centroids pmirror {xm3 A xm4 B xmcn1 C}
group preplica pfet 20 20 RS {R {pr pr vdd} S {pr rcp vdd}} vdd
group pmisc pfet 2 0.5 P567 {P {p5 p5 vdd 8.5 1} 5 {enh pb vdd} 6 {enh casp vdd} 7 {enh abp vdd}} vdd
close_column

# cascode replica, class-AB N copies, clamps and the start-up apart
block nanrail_bias_m {vss vdd casn rcn abn n5 pdh nb nf su pb sux enh casp rcp}
group nmisc nfet 2 0.5 KML1234 {
    K {casn casn rcn 4 1} M {abn abn n5 20 1} L {n5 n5 vss 3.4 1}
    1 {pdh nb vss} 2 {pdh nf vss} 3 {pdh casn vss} 4 {pdh abn vss}
} vss
group nstart nfet 2 1 DSUED {S {nb su vss} U {su pb sux} E {enh sux vss}} vss
group pstart pfet 1 1 RK {R {enh su vdd} K {su vdd vdd 6 6}} vdd
group pcas pfet 4 2 X {X {casp casp rcp}} rcp
close_column

# class-AB P device in its own well
block nanrail_bias_ab {abp p5}
group pab pfet 40 1 Y {Y {abp abp p5}} p5
close_column

# columns, straps, ports and checks
place_columns nanrail_bias {nanrail_bias_n nanrail_bias_p nanrail_bias_m nanrail_bias_ab} 1.0
join_columns {nanrail_bias_n nanrail_bias_p nanrail_bias_m nanrail_bias_ab} \
    {vdd vss pdh enh nb pb nf casn casp abp abn} 2.0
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
puts [format "area of nanrail_bias: %.2f x %.2f um, %.0f um2" [expr {$right - $left}] [expr {$top - $bottom}] \
    [expr {($right - $left) * ($top - $bottom)}]]

# write the GDS again from a fresh Magic
# After Magic's full check in this session, GDS output drops the resistor
# implant (86/20) even with the output style reloaded, and the segments then
# read as plain poly. The cells are saved and written by a second Magic.
set folder [file normalize build/layout/nanrail_bias_cells]
file mkdir $folder
set here [pwd]
cd $folder
writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
cd $here
exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc << "
    path search $folder
    load nanrail_bias
    gds write [file normalize build/layout/nanrail_bias.gds]
    quit -noprompt
"
puts "rewrote build/layout/nanrail_bias.gds from a fresh Magic"
quit -noprompt
