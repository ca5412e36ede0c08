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
xcc1 out cp sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 $ 3 pF, UGF = gm,in / (2 pi 6 pF)
xrz1 cp cpr vss sky130_fd_pr__res_high_po w=1 l=3 $ 1.3 kohm, above 1/gm,out so the zero is left-half-plane
xsw1 cpr tmh pdrv vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ open in trim mode, 150 ohm near vdd - 1.2 V
xcc2 out cn sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 $ 3 pF
xrz2 cn cnr vss sky130_fd_pr__res_high_po w=1 l=3
xsw2 cnr tmh_b ndrv vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ open in trim mode, 150 ohm near 1 V

* power-down, both drivers off
xcpd pdrv enh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the 300 um driver off within 50 ns
xcnd ndrv pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the 120 um driver off within 50 ns
.ends nanrail_output
