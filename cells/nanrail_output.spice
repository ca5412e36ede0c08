* Nanrail output stage
.subckt nanrail_output vdd vss pdrv ndrv out pdh enh tmh tmh_b ftb fbb nb pb

* PMOS driver, thirteen fingers of 30 um
* 3 mA within 0.25 V of vdd at ss, 110 C needs about 300 um with the gate 0.7 V from vss.
* The drivers are 30% wider than that, so the quiescent current and gm,out rise with the input gm.
* The class-AB copies set 406 uA at tt, because gm,out places the second pole into 100 pF at mid-supply,
* where the phase margin is thinnest.
xpdr0 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29 $ 406 uA quiescent at tt from the abp loop, 47 times the copy
xpdr1 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr2 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr3 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr4 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr5 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr6 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr7 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr8 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr9 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr10 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr11 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr12 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29

* NMOS driver, eight fingers of 19.5 um, 2.5 times less than the PMOS like the copies
* 3 mA within 0.25 V of vss at ss, 110 C with the gate 0.7 V from vdd
xndr0 out ndrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1 ad=2.828 as=2.828 pd=19.79 ps=19.79 $ 406 uA quiescent at tt from the abn loop, 48 times the copy
xndr1 out ndrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1 ad=2.828 as=2.828 pd=19.79 ps=19.79
xndr2 out ndrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1 ad=2.828 as=2.828 pd=19.79 ps=19.79
xndr3 out ndrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1 ad=2.828 as=2.828 pd=19.79 ps=19.79
xndr4 out ndrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1 ad=2.828 as=2.828 pd=19.79 ps=19.79
xndr5 out ndrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1 ad=2.828 as=2.828 pd=19.79 ps=19.79
xndr6 out ndrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1 ad=2.828 as=2.828 pd=19.79 ps=19.79
xndr7 out ndrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=19.5 l=1 ad=2.828 as=2.828 pd=19.79 ps=19.79

* Miller capacitors to the cascode sources
* Each capacitor returns its current through the source of a summing-stage cascode (ftb above, fbb below),
* so the output-stage gain A2, only 1.3 to 2.9 into 300 ohm, no longer sets the UGF.
* UGF = gm,in / (2 pi Cc) with 4.7 pF in all, 5.2 pF at high C, so the 70 uS of both pairs at ss give 2.1 MHz.
* No nulling resistor is needed, because the cascode passes no signal back from its drain and leaves no right-half-plane zero.
* Its 1/gm of 1.5 to 1.8 kohm at tt, mid-supply, and the switch in series put a left-half-plane zero near 35 to 40 MHz.
* At 3.0 V the mid-supply common mode lies in the hand-over, where each pair's current moves with the
* common mode, and the top mirror's delay turns that into a right-half-plane zero near 25 MHz at ss. Its lag
* grows with the UGF, which follows 1/(R C), so the capacitors are sized at the low-R, low-C corners,
* 8% larger than the UGF alone needs.
* Each capacitor also closes an inner loop through its cascode, driver and load. Above the corner of the
* switch resistance and Cc that path turns resistive, and with a driver carrying 3 mA into 10 pF the
* inner loop peaked near 100 MHz (8 dB of gain margin at ss), so the switches are sized for about 400 ohm.
* The switches sit on the out side. A plate left floating on ftb or fbb would follow out past the rails in trim mode.
xcc1 ftb cp sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ 2.35 pF, bottom plate on the switched side
xsw1p cp tmh out vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ open in trim mode, with xsw1pb and xsw1n about 400 ohm at ss (out at 1.75 V), corner with Cc near 170 MHz
xsw1pb cp tmh out vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ second 30 um finger, as drawn, in the 60 um device's model bin
xsw1n cp tmh_b out vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ open in trim mode, carries the lower half of the range
xcc2 fbb cn sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3 $ 2.35 pF
xsw2p cn tmh out vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsw2pb cn tmh out vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsw2n cn tmh_b out vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* trim-mode clamp of out, 0.4 vdd to 0.6 vdd
* With the compensation out, a decision from a rail must first bring the driver gates back from it,
* and out then returns through the drivers' Cgd. Each clamp feeds out's excess into the far driver
* gate, so out stops at an edge with the gates a few mV from balance. Each clamp's source is out
* itself, and its gate comes from a replica diode whose source sits on a tap of a divider, so the
* edges follow vdd/2, where the cmp trip lies, over supply, process and temperature. When tm is low
* the gates are at the rails and the divider is open at vdd, so the clamp passes nothing.
xkp ndrv kgp out vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts once out nears the 0.6 vdd tap
xkn pdrv kgn out vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts once out nears the 0.4 vdd tap

* taps at 0.6 vdd and 0.4 vdd, 470 kohm in ten segments, 7 uA at 3.3 V in trim mode
xktop kt tmh_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on in trim mode, a few mV
xkr1 kt kr1 vss sky130_fd_pr__res_high_po w=0.5 l=70 $ 47 kohm a segment, four to the upper tap
xkr2 kr1 kr2 vss sky130_fd_pr__res_high_po w=0.5 l=70
xkr3 kr2 kr3 vss sky130_fd_pr__res_high_po w=0.5 l=70
xkr4 kr3 kh vss sky130_fd_pr__res_high_po w=0.5 l=70
xkr5 kh kr5 vss sky130_fd_pr__res_high_po w=0.5 l=70 $ two between the taps
xkr6 kr5 kl vss sky130_fd_pr__res_high_po w=0.5 l=70
xkr7 kl kr7 vss sky130_fd_pr__res_high_po w=0.5 l=70 $ four to the bottom
xkr8 kr7 kr8 vss sky130_fd_pr__res_high_po w=0.5 l=70
xkr9 kr8 kr9 vss sky130_fd_pr__res_high_po w=0.5 l=70
xkr10 kr9 vss vss sky130_fd_pr__res_high_po w=0.5 l=70 $ tied to vss, so the open string sits at vss outside trim mode

* clamp gate kgp, a replica of xkp on the upper tap
* The replica is four times as wide as the clamp, so at the tap the clamp carries a quarter of the
* replica's current, and 0.33 V inside the window a few tens of pA.
xkdp kh kgp kgp vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four xkp, body on vdd like xkp
xkbp kgp nb kbp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.2 uA from the nb line
xkbps kbp tmh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in trim mode
xkup kgp tmh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds xkp off outside trim mode

* clamp gate kgn, a replica of xkn on the lower tap
xkdn kgn kgn kl vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four xkn, body on vss like xkn
xkbn kbn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.3 uA from the pb line
xkbns kgn tmh_b kbn vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on in trim mode
xkdown kgn tmh_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds xkn off outside trim mode

* power-down, both drivers off
xcpd pdrv enh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the 390 um driver off within 50 ns
xcnd ndrv pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the 156 um driver off within 50 ns
.ends nanrail_output
