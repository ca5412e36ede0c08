* Nanrail input stage
.subckt nanrail_input vdd vss inp inn nb pb dnp dnn dpp dpn nsl psl snd spd

* N pair, I = 10.5 uA at tt (11.3 uA in the pair at mid-supply), 4I alone near vdd
* W/L 1.56 at 5.6 uA: 3.6 uA/sq, Vov 0.25 V, gm/Id 7.1; W L = 100 um2 for 0.8 mV sigma
xn1 dnp inp cmn vss sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=8 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ W L 100 um2
xn2 dnn inn cmn vss sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=8 ad=3.625 as=3.625 pd=25.58 ps=25.58

* P pair, wells on the common source, no body effect
* W/L 5 at 4.8 uA: 0.95 uA/sq, Vov 0.23 V, and 40 uS a device like the N pair at tt; W L = 180 um2
xp1 dpp inp cmp cmp sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ W L 180 um2
xp2 dpn inn cmp cmp sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=8.7 as=8.7 pd=60.58 ps=60.58

* N monitor pair, 3x width, steals 3I from the P tail while the N pair is on
xnm1 cmp inp smn vss sky130_fd_pr__nfet_g5v0d10v5 w=37.5 l=8 ad=10.88 as=10.88 pd=75.58 ps=75.58 $ 3x N pair, same density
xnm2 cmp inn smn vss sky130_fd_pr__nfet_g5v0d10v5 w=37.5 l=8 ad=10.88 as=10.88 pd=75.58 ps=75.58

* P monitor pair, 3x width, feeds 3I into the N tail while the P pair is on
xpm1 cmn inp smp smp sky130_fd_pr__pfet_g5v0d10v5 w=90 l=6 ad=26.1 as=26.1 pd=180.6 ps=180.6 $ 3x P pair, same density
xpm2 cmn inn smp smp sky130_fd_pr__pfet_g5v0d10v5 w=90 l=6 ad=26.1 as=26.1 pd=180.6 ps=180.6

* N tail 4I, repeated units at 1.25x the bias reference's width
xtn1 cmn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, 10.5 uA
xtn2 cmn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtn3 cmn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtn4 cmn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* N monitor tail 3I
xtn5 smn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtn6 smn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtn7 smn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* P tail 4I
xtp1 cmp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ unit, 10.3 uA
xtp2 cmp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtp3 cmp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtp4 cmp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58

* P monitor tail 3I
xtp5 smp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtp6 smp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtp7 smp pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58

* N sense pair, a twentieth of the N monitor at its density, drains summed
* It carries its whole tail wherever the N monitor conducts, so the low rail gate closes there.
xns1 snd inp csn vss sky130_fd_pr__nfet_g5v0d10v5 w=1.88 l=8 ad=0.5452 as=0.5452 pd=4.34 ps=4.34 $ 0.86 uA, near the monitor's 15.8 uA on 37.5 um
xns2 snd inn csn vss sky130_fd_pr__nfet_g5v0d10v5 w=1.88 l=8 ad=0.5452 as=0.5452 pd=4.34 ps=4.34

* P sense pair, a twentieth of the P monitor's gate area at a shorter L, wells on the common source
* At ss, 3.0 V the P monitor is already leaving its plateau at mid-supply, so the sense pair runs at
* a lower density and holds its tail about 0.1 V longer, which keeps the high gate shut there.
xps1 spd inp csp csp sky130_fd_pr__pfet_g5v0d10v5 w=4.92 l=5.5 ad=1.427 as=1.427 pd=10.42 ps=10.42 $ 0.86 uA, W/L 0.89 against a twentieth of the monitor's 0.75
xps2 spd inn csp csp sky130_fd_pr__pfet_g5v0d10v5 w=4.92 l=5.5 ad=1.427 as=1.427 pd=10.42 ps=10.42

* N sense tail, 11 units of the trim reference's N line, 1.7 uA
* The units run below the monitor tail's density, so the sense tail stays saturated to the monitor's edge.
xtns1 csn nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 0.16 uA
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
xtps1 csp psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 0.16 uA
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
