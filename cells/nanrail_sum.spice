* Nanrail summing stage
.subckt nanrail_sum vdd vss nf casn casp abp abn fta ftb fba fbb pdrv ndrv

* bottom fold sinks, 4I each from four fold units
* w=18.75 l=15 per unit: 10.5 uA at the nf line's density, 0.42 V overdrive, W L 1125 um2 a side,
* so their mismatch stays small at the input
xmna1 fba nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18.75 l=15 ad=5.438 as=5.438 pd=38.08 ps=38.08 $ fold unit, 10.5 uA from the nf line's 8.6 uA at w=15
xmna2 fba nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18.75 l=15 ad=5.438 as=5.438 pd=38.08 ps=38.08
xmna3 fba nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18.75 l=15 ad=5.438 as=5.438 pd=38.08 ps=38.08
xmna4 fba nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18.75 l=15 ad=5.438 as=5.438 pd=38.08 ps=38.08
xmnb1 fbb nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18.75 l=15 ad=5.438 as=5.438 pd=38.08 ps=38.08
xmnb2 fbb nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18.75 l=15 ad=5.438 as=5.438 pd=38.08 ps=38.08
xmnb3 fbb nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18.75 l=15 ad=5.438 as=5.438 pd=38.08 ps=38.08
xmnb4 fbb nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=18.75 l=15 ad=5.438 as=5.438 pd=38.08 ps=38.08

* bottom cascodes, 2I to 4I
* At ff, 110 C the fold units need 0.55 V and ndrv can fall to 0.89 V,
* which leaves 0.34 V for the cascode Vdsat at 4I (75 uA) and both 50 mV margins.
xmnca nma casn fba vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6 $ 0.42 uA/sq at 4I, Vdsat 0.09 V at tt and 0.14 V at ff
xmncb ndrv casn fbb vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* top mirror, gate on the mirror-branch node pma
* four units of w=30 l=8 at 10.8 uA: 0.41 V overdrive, W L 960 um2 a side, the largest offset term
* Its gate node puts a pole and a zero into the mirror branch's half of the signal. At l=11 that
* doublet sat near 5 MHz and cost 6 deg at the fast corner's UGF. At l=8 it sits 1.9 times higher,
* for 1.23 times the mirror's threshold sigma (240 against 363 um2 a unit).
xmpa1 fta pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ mirror unit, 4.3 uA/sq at 6I like the casp replica, 2.9 uA/sq at mid-supply
xmpa2 fta pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpa3 fta pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpa4 fta pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpb1 ftb pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpb2 ftb pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpb3 ftb pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmpb4 ftb pma vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58

* top cascodes, 2I to 4I, wells on their sources
* At ff, 110 C the top mirror needs 0.68 V at 6I and pdrv can sit 1.08 V below vdd,
* which leaves 0.4 V for the cascode Vdsat at 4I and both 50 mV margins.
xmpca pma casp fta fta sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.6 ps=300.6 $ 0.28 uA/sq at 4I, Vdsat 0.11 V at tt and 0.17 V at ff, 0.13 V of room for casp
xmpcb pdrv casp ftb ftb sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.6 ps=300.6

* level shift of the mirror branch, the NMOS alone keeps it out of triode at every branch current
xmnfc pma abn nma vss sky130_fd_pr__nfet_g5v0d10v5 w=43.75 l=1 ad=12.69 as=12.69 pd=88.08 ps=88.08 $ same as the output-branch NMOS, so nma tracks ndrv

* class-AB control of the output branch, near weak inversion so the branch current barely moves Iq
* The branch's 37 uA splits into 16 uA and 21 uA at tt, and at 2.19 times the copies' width
* the two devices run within 14% of the density of the abp and abn copies.
xmpab ndrv abp pdrv pdrv sky130_fd_pr__pfet_g5v0d10v5 w=87.5 l=1 ad=25.38 as=25.38 pd=175.6 ps=175.6 $ 16 uA, 2.19x the abp copy, 0.86 of its density
xmnab pdrv abn ndrv vss sky130_fd_pr__nfet_g5v0d10v5 w=43.75 l=1 ad=12.69 as=12.69 pd=88.08 ps=88.08 $ 21 uA, 2.19x the abn copy, 1.13 of its density
.ends nanrail_sum
