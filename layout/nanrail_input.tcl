# Nanrail input stage layout

source [file join [file dirname [info script]] rows.tcl]

block nanrail_input {inp inn cmn cmp smn smp csn csp nb pb nsl psl vdd vss dnp dnn dpp dpn snd spd}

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

# trunks, ports and checks
finish {cmn cmp smn smp csn csp}
quit -noprompt
