* Nanrail bias
.subckt nanrail_bias vdd vss pdh enh nb pb nf casn casp abp abn

* beta multiplier, unit current 8.6 uA at tt
* The NMOS unit w=8 l=4 runs at 4.3 uA/sq (Vov 0.28 V, gm/Id 6.5), in strong inversion,
* so its density and R set the current together. Each of the four M units runs at 1.1 uA/sq.
xm1 nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference unit, gate line of every tail
xm2a pb nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M = 4, four repeated units
xm2b pb nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2c pb nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2d pb nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The resistor is drawn as four segments of the kit's 1.41 um device, each with its own
* head of 255 ohm, and the body length is set for the unit current of the former single resistor.
xr1a rs r1 vss sky130_fd_pr__res_high_po_1p41 l=13.31 $ 13.4 kohm in four segments, dVgs 0.11 V at tt
xr1b r1 r2 vss sky130_fd_pr__res_high_po_1p41 l=13.31
xr1c r2 r3 vss sky130_fd_pr__res_high_po_1p41 l=13.31
xr1d r3 vss vss sky130_fd_pr__res_high_po_1p41 l=13.31
xm3a nb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS unit in two halves, 8.6 uA at 1.7 uA/sq, drawn A B B A with xm4
xm3b nb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4a pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode in two halves, gate line of every PMOS unit
xm4b pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up, no current once running
* su is precharged to vdd in power-down and held there by the MOS cap on a supply ramp;
* the running bias discharges it through msd, so msu is off in normal operation
xmpre su enh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in power-down
xmcap vdd su vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 45 fF to vdd with su at vdd, 30 times the msu gate
xmsd su nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharge, strong once nb is up
xmsu pb su sux vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls pb down to kick the loop
xmse sux enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series enable, open in power-down

* fold sink reference, fold unit w=15 l=15 for matching
xmf1 nf pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS unit, 8.5 uA
xmf2 nf nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ fold unit diode, 0.42 V overdrive

* NMOS cascode gate
* A replica of two fold units on nf carries 0.9 of their current, so it sits in triode at about
* 1 - sqrt(0.1) = 0.68 of its overdrive (Vds 0.28 V at tt, 0.43 V at ff). Its Vds moves by
* Vov/(2 sqrt(1 - r)) per unit of the current ratio r, 1.6 Vov here against 2.2 Vov at the former
* 0.95, where the ratio's 1.3% sigma brought a few samples to saturation and casn up to 160 mV high.
* Saturation now lies 10% away, about eight sigma of what is left. The cascode replica runs at twice
* the former current, which gives back most of the Vgs that the lower ratio took: the fold sinks
* keep 88 mV at ss and the bottom cascodes 91 mV at ff, 3.6 V.
xmcn1a casn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 1.8 PMOS units, 0.9 of two fold units, in two halves to fit the unit row
xmcn1b casn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmcn2 casn casn rcn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode replica; w=5 set casn 24 mV lower at ss
xmcn3a rcn nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ two fold units, drawn as two beside xmf2
xmcn3b rcn nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* PMOS cascode gate
* With the N pair alone the top mirror carries 6I, 1.5 unit currents in each of its units, so the replica diode pr runs at that density.
* A second replica on pr carries 0.9 of it and sits in triode (Vds 0.32 V at tt, 0.48 V at ff).
* Its two current sources are w=16 l=16, so their threshold difference is 1.0 mV sigma against
* 4.3 mV at the former w=4 l=4, and the ratio's sigma falls from about 3% to 0.8%, which moves
* rcp by about 4 mV. The cascode replica at l=2 adds the Vsg that the lower ratio took and follows
* the mirror's Vdsat better over the corners than l=1 did: the mirror gains 16 mV at tt and 22 mV
* at ss, and xmpcb keeps its room at ff.
xmcp5 pr nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ half an NMOS unit's W/L
xmcp4 pr pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L 1 against a mirror unit's 3.75, at its density with the N pair alone
xmcp1 casp nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=14.4 l=16 ad=4.18 as=4.18 pd=29.38 ps=29.38 $ 0.9 of xmcp5
xmcp2 casp casp rcp rcp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode replica; w=3.5 set casp 32 mV lower at ff
xmcp3 rcp pr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirror replica

* class-AB line abp, translinear with the PMOS driver
xmp5a p5 p5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8.5 l=1 ad=2.47 as=2.47 pd=17.58 ps=17.58 $ driver copy, 8.6 uA at tt for 406 uA in the driver
xmp5b abp abp p5 p5 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ AB device copy, 8.6 uA at tt, near weak inversion (gm/Id 16)
xmp5s abp nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NMOS unit, 8.6 uA at tt

* class-AB line abn, translinear with the NMOS driver
xmn5s abn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS unit, 8.4 uA at tt
xmn5b abn abn n5 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ AB device copy, 8.4 uA at tt
xmn5a n5 n5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=1 ad=0.99 as=0.99 pd=7.38 ps=7.38 $ driver copy, 8.4 uA at tt for 406 uA in the driver

* power-down clamps
xcpb pb enh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short channel, only holds a gate line
xccp casp enh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short channel, only holds a gate line
xcap abp enh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short channel, only holds a gate line
xcnb nb pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short channel, only holds a gate line
xcnf nf pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short channel, only holds a gate line
xccn casn pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short channel, only holds a gate line
xcan abn pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short channel, only holds a gate line
.ends nanrail_bias
