# Nanrail summing stage layout

source [file join [file dirname [info script]] rows.tcl]

block nanrail_sum {nf casn casp abp abn fta ftb fba fbb pdrv ndrv pma nma vdd vss}

# N side in the substrate
group fold   nfet 18.75 15 {DABBAD DBAABD} {A {nf fba vss} B {nf fbb vss}} vss 1
group ncas   nfet 20 1 DAAAAABBBBBD {A {casn nma fba} B {casn ndrv fbb}} vss
group nshift nfet 21.875 1 DABBAD {A {abn pma nma} B {abn pdrv ndrv}} vss

# P side, one well a group
group mirror pfet 15 8 {DABBAABBAD DBAABBAABD} {A {pma fta vdd} B {pma ftb vdd}} vdd 1
group pcasa  pfet 18.75 1 DAAAAAAAAD {A {casp pma fta}} fta
group pcasb  pfet 18.75 1 DAAAAAAAAD {A {casp pdrv ftb}} ftb
group pab    pfet 17.5 1 DAAAAAD {A {abp ndrv pdrv}} pdrv

# trunks, ports and checks
finish {pma nma}
quit -noprompt
