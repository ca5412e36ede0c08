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

* bottom cascodes, 48 uA at low overdrive
xmnca nma casn fba vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1.2 uA/sq, Vdsat near 0.15 V
xmncb ndrv casn fbb vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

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

* top cascodes, wells on their sources
xmpca pma casp fta fta sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 1.2 uA/sq
xmpcb pdrv casp ftb ftb sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* level shift of the mirror branch, the NMOS alone keeps it out of triode at every branch current
xmnfc pma abn nma vss sky130_fd_pr__nfet_g5v0d10v5 w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ same as the output-branch NMOS, so nma tracks ndrv

* class-AB control of the output branch, weak inversion so the branch current barely moves Iq
xmpab ndrv abp pdrv pdrv sky130_fd_pr__pfet_g5v0d10v5 w=70 l=1 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ 21 uA, 1.75x the abp copy
xmnab pdrv abn ndrv vss sky130_fd_pr__nfet_g5v0d10v5 w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ 21 uA, 1.75x the abn copy
.ends nanrail_sum
