* Nanrail output stage
.subckt nanrail_output vdd vss pdrv ndrv out pdh enh tmh tmh_b

* PMOS driver, ten fingers of 30 um
* 3 mA within 0.25 V of vdd at ss, 110 C needs about 300 um with the gate 0.7 V from vss
xpdr0 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29 $ 330 uA quiescent from the abp loop, 30/11 per finger
xpdr1 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr2 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr3 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr4 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr5 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr6 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr7 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr8 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29
xpdr9 out pdrv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=4.35 as=4.35 pd=30.29 ps=30.29

* NMOS driver, six fingers of 20 um
* 3 mA within 0.25 V of vss at ss, 110 C with the gate 0.7 V from vdd
xndr0 out ndrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=2.9 as=2.9 pd=20.29 ps=20.29 $ 330 uA quiescent from the abn loop, 20/4.4 per finger
xndr1 out ndrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
xndr2 out ndrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
xndr3 out ndrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
xndr4 out ndrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
xndr5 out ndrv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=2.9 as=2.9 pd=20.29 ps=20.29

* Miller capacitors with nulling resistors
* Each trim-mode switch is a transmission gate, because a lone device turns off when its
* driver gate swings with the load current (about 0.5 V to vdd - 0.5 V) and the capacitor drops out.
* 20/0.5 N with 40/0.5 P, from Kn' near 100 uA/V2, Kp' near 35 uA/V2 and thresholds raised by body effect,
* give at most 590 ohm at ss (1.75 V), 340 ohm at tt and 280 ohm at ff, under half the
* 1.2 to 1.5 kohm nulling resistor, so the zero stays in the left half-plane and far above the UGF.
* A gate adds about 18 fF of junction and 27 fF of channel to pdrv or ndrv (0.5 and 0.25 pF of driver gate).
* In power-down both sides of a switch sit at one rail, so only reverse junctions leak, about 90 pA at ff, 110 C.
xcc1 out cp sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 $ 3 pF, UGF = gm,in / (2 pi 6 pF)
xrz1 cp cpr vss sky130_fd_pr__res_high_po w=1 l=3 $ 1.3 kohm, above 1/gm,out so the zero is left-half-plane
xsw1p cpr tmh pdrv vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ open in trim mode, carries the upper half of the range
xsw1n cpr tmh_b pdrv vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ open in trim mode, carries the lower half of the range
xcc2 out cn sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 $ 3 pF
xrz2 cn cnr vss sky130_fd_pr__res_high_po w=1 l=3
xsw2n cnr tmh_b ndrv vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same pair as on pdrv, ndrv spans the same range
xsw2p cnr tmh ndrv vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* power-down, both drivers off
xcpd pdrv enh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the 300 um driver off within 50 ns
xcnd ndrv pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the 120 um driver off within 50 ns
.ends nanrail_output
