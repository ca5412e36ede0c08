* Nanrail summing stage
.subckt nanrail_sum vdd vss nf casn casp abp abn fta ftb fba fbb pdrv ndrv

* bottom fold sinks, 4I each from four fold units
* w=15 l=15 per unit: 0.4 V overdrive, W L 900 um2 a side, so their mismatch stays small at the input
xmna1 fba nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ fold unit, 12 uA
xmna2 fba nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmna3 fba nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmna4 fba nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmnb1 fbb nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmnb2 fbb nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmnb3 fbb nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmnb4 fbb nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* bottom cascodes, 2I to 4I
* At ff, 110 C the fold units need 0.55 V and ndrv can fall to 0.89 V,
* which leaves 0.34 V for the cascode Vdsat at 4I (60 uA) and both 50 mV margins.
xmnca nma casn fba vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 0.6 uA/sq at 4I, Vdsat 0.09 V at tt and 0.14 V at ff, 0.1 V of room for casn
xmncb ndrv casn fbb vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* top mirror, gate on the mirror-branch node pma
* four units of w=33 l=11 at 12 uA: 0.5 V overdrive, W L 1450 um2 a side, the largest offset term
xmpa1 fta pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33 l=11 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ mirror unit
xmpa2 fta pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33 l=11 ad=9.57 as=9.57 pd=66.58 ps=66.58
xmpa3 fta pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33 l=11 ad=9.57 as=9.57 pd=66.58 ps=66.58
xmpa4 fta pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33 l=11 ad=9.57 as=9.57 pd=66.58 ps=66.58
xmpb1 ftb pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33 l=11 ad=9.57 as=9.57 pd=66.58 ps=66.58
xmpb2 ftb pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33 l=11 ad=9.57 as=9.57 pd=66.58 ps=66.58
xmpb3 ftb pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33 l=11 ad=9.57 as=9.57 pd=66.58 ps=66.58
xmpb4 ftb pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=33 l=11 ad=9.57 as=9.57 pd=66.58 ps=66.58

* top cascodes, 2I to 4I, wells on their sources
* At ff, 110 C the top mirror needs 0.68 V at 6I and pdrv can sit 1.08 V below vdd,
* which leaves 0.4 V for the cascode Vdsat at 4I and both 50 mV margins.
xmpca pma casp fta fta sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 0.4 uA/sq at 4I, Vdsat 0.11 V at tt and 0.17 V at ff, 0.13 V of room for casp
xmpcb pdrv casp ftb ftb sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* level shift of the mirror branch, the NMOS alone keeps it out of triode at every branch current
xmnfc pma abn nma vss sky130_fd_pr__nfet_g5v0d10v5 w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ same as the output-branch NMOS, so nma tracks ndrv

* class-AB control of the output branch, weak inversion so the branch current barely moves Iq
xmpab ndrv abp pdrv pdrv sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ 21 uA, 1.75x the abp copy
xmnab pdrv abn ndrv vss sky130_fd_pr__nfet_g5v0d10v5 w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ 21 uA, 1.75x the abn copy
.ends nanrail_sum
