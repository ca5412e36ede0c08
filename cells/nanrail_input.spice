* Nanrail input stage
.subckt nanrail_input vdd vss inp inn nb pb dnp dnn dpp dpn nsl psl snd spd

* N pair, I = 12 uA each side pair at mid-supply, 4I alone near vdd
* W/L 1.25 at 6 uA: 4.8 uA/sq, IC about 6; W L = 80 um2 for 0.9 mV sigma
xn1 dnp inp cmn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W L 80 um2
xn2 dnn inn cmn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* P pair, wells on the common source, no body effect
* W/L 4 at 6 uA: 1.5 uA/sq, about 8% more K than the N pair; W L = 144 um2
xp1 dpp inp cmp cmp sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ W L 144 um2
xp2 dpn inn cmp cmp sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58

* N monitor pair, 3x width, steals 3I from the P tail while the N pair is on
xnm1 cmp inp smn vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 3x N pair, same density
xnm2 cmp inn smn vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58

* P monitor pair, 3x width, feeds 3I into the N tail while the P pair is on
xpm1 cmn inp smp smp sky130_fd_pr__pfet_g5v0d10v5 w=72 l=6 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 3x P pair, same density
xpm2 cmn inn smp smp sky130_fd_pr__pfet_g5v0d10v5 w=72 l=6 ad=20.88 as=20.88 pd=144.58 ps=144.58

* N tail 4I, repeated units of the bias reference
xtn1 cmn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, 12 uA
xtn2 cmn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn3 cmn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn4 cmn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* N monitor tail 3I
xtn5 smn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn6 smn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn7 smn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* P tail 4I
xtp1 cmp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit, 12 uA
xtp2 cmp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtp3 cmp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtp4 cmp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* P monitor tail 3I
xtp5 smp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtp6 smp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtp7 smp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* N sense pair, a twentieth of the N monitor at its density, drains summed
* It carries its whole tail wherever the N monitor conducts, so the low rail gate closes there.
xns1 snd inp csn vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.7 uA, near the monitor's 18 uA on 30 um
xns2 snd inn csn vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58

* P sense pair, a twentieth of the P monitor's gate area at a shorter L, wells on the common source
* At ss, 3.0 V the P monitor is already leaving its plateau at mid-supply, so the sense pair runs at
* a lower density and holds its tail about 0.1 V longer, which keeps the high gate shut there.
xps1 spd inp csp csp sky130_fd_pr__pfet_g5v0d10v5 w=3.93 l=5.5 ad=1.14 as=1.14 pd=8.44 ps=8.44 $ 0.7 uA, W/L 0.71 against a twentieth of the monitor's 0.6
xps2 spd inn csp csp sky130_fd_pr__pfet_g5v0d10v5 w=3.93 l=5.5 ad=1.14 as=1.14 pd=8.44 ps=8.44

* N sense tail, 11 units of the trim reference's N line, 1.4 uA
* The units run below the monitor tail's density, so the sense tail stays saturated to the monitor's edge.
xtns1 csn nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 0.13 uA
xtns2 csn nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtns3 csn nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtns4 csn nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtns5 csn nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtns6 csn nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtns7 csn nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtns8 csn nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtns9 csn nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtns10 csn nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtns11 csn nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P sense tail, 11 units of the P line, below the monitor tail's density
xtps1 csp psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 0.13 uA
xtps2 csp psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtps3 csp psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtps4 csp psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtps5 csp psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtps6 csp psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtps7 csp psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtps8 csp psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtps9 csp psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtps10 csp psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtps11 csp psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends nanrail_input
