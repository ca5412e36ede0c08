# Nanrail input stage layout

source [file join [file dirname [info script]] rows.tcl]

block nanrail_input {inp inn cmn cmp smn smp csn csp nb pb nsl psl vdd vss dnp dnn dpp dpn snd spd}

# N side in the substrate
group nstail nfet 1 20 {DAAD DAAD DAAD DAAD DAAD DAD} {A {nsl csn vss}} vss
group nsense nfet 0.75 8 DABBAD {A {inp snd csn} B {inn snd csn}} vss
group ntail nfet 8 4 DABABABAD {A {nb cmn vss} B {nb smn vss}} vss
group nmon  nfet 15 8 DABBAD {A {inp cmp smn} B {inn cmp smn}} vss
group npair nfet 5 8 DABBAD {A {inp dnp cmn} B {inn dnn cmn}} vss

# P side, one well a group
group ppair pfet 12 6 DABBAD {A {inp dpp cmp} B {inn dpn cmp}} cmp
group pmon  pfet 18 6 DABBAABBAD {A {inp cmn smp} B {inn cmn smp}} smp
group ptail pfet 20 4 DABABABAD {A {pb cmp vdd} B {pb smp vdd}} vdd
group psense pfet 1.965 5.5 DABBAD {A {inp spd csp} B {inn spd csp}} csp
group pstail pfet 2 16 {DAAAD DAAAD DAAAD DAAD} {A {psl csp vdd}} vdd

# trunks, ports and checks
finish {cmn cmp smn smp csn csp}
quit -noprompt
