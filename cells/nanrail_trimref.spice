* Nanrail trim reference
.subckt nanrail_trimref vdd vss pdh enh pb idac irh irl nsl psl snd spd

* gate-source voltage over a resistor, about 5 uA
* Vgs of xm1 falls with temperature, so this part of the sum falls while the
* beta-multiplier part rises, and the input gm lies in between.
xm1 vy vx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.4 uA from xm3, Vgs about 0.95 V at tt
xm2 vp vy vx vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower, carries the resistor current
xm3 vy vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of xm4 into xm1
xm4 vp vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ loop diode
* The resistor is drawn as four segments of the kit's 0.69 um device, each with its own
* head of 390 ohm, and the body length is set for the former loop current at tt.
xr2a vx vr1 vss sky130_fd_pr__res_high_po_0p69 l=99.55 $ four of 47 kohm, 0.95 V at 5 uA
xr2b vr1 vr2 vss sky130_fd_pr__res_high_po_0p69 l=99.55
xr2c vr2 vr3 vss sky130_fd_pr__res_high_po_0p69 l=99.55
xr2d vr3 vss vss sky130_fd_pr__res_high_po_0p69 l=99.55
xcy vy vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 0.07 pF, the loop's dominant pole

* start-up of the loop, from the running beta multiplier
* While vx is low the inverter's weak pull-up turns the kick on, which pulls vp down.
* The kick is long so that it lifts the loop without holding vp below vx.
xspu ksu pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 uA from the bias line
xsi ksu vx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ four xm1 at its own Vgs, holds ksu low once running
xsk vp ksu vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ kick, about 10 uA

* weighted sum on the N line nsl, 11 units of 0.16 uA
* Both weights follow the input pairs' 1.25x current, so every DAC step stays 0.25 mV at the input.
* Each weight is two series halves of half the length, so it can be drawn V B B V about the
* unit lines' centre. Their widths are set for the former currents at tt.
xwva wv vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28 $ about three quarters of the sum, from the loop
xwvb nsl vp wv vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
xwba wb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.55 l=4 ad=0.45 as=0.45 pd=3.68 ps=3.68 $ the rest from the beta multiplier, weights set for a flat step from 0 to 110 C
xwbb nsl pb wb vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.55 l=4 ad=0.45 as=0.45 pd=3.68 ps=3.68

xnd1 nsl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ N unit, 0.16 uA, the sense tail's unit
xnd2 nsl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd3 nsl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd4 nsl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd5 nsl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd6 nsl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd7 nsl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd8 nsl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd9 nsl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd10 nsl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd11 nsl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P line psl, 11 units
xpn1 psl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ N unit
xpn2 psl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn3 psl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn4 psl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn5 psl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn6 psl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn7 psl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn8 psl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn9 psl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn10 psl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn11 psl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1 psl psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P unit, the sense tail's unit
xpd2 psl psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd3 psl psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd4 psl psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd5 psl psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd6 psl psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd7 psl psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd8 psl psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd9 psl psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd10 psl psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd11 psl psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mid DAC reference, 4 units into its 32-unit diode
xdm1 idac psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.65 uA in all, 32 LSB of 0.25 mV x 80 uS at tt
xdm2 idac psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdm3 idac psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdm4 idac psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high gate, the high DAC diode less a copy of the P sense current
* The sense tail is 11 units against 2 of the reference, and the copy 1.05 of the 5 drain units,
* so the copy is 1.15 times the reference by size and the gate stays shut while the P sense pair
* carries more than 87% of its tail. At tt, mid-supply, the copy reads 1.10 times the reference
* (shut above 91%), because the sense tail units sit at 0.42 V and the reference units at 3.05 V.
* At ss with low R and C, 3.0 V, the pair carries 88% of it at mid-supply, where a copy of
* 1.1 times the reference left the gate 4.8% open.
xhr1 irh psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.33 uA, 16 LSB
xhr2 irh psl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhs1 spd spd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.33 l=20 ad=0.386 as=0.386 pd=3.24 ps=3.24 $ P sense drains, strong inversion for the copy's matching
xhs2 spd spd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.33 l=20 ad=0.386 as=0.386 pd=3.24 ps=3.24
xhs3 spd spd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.33 l=20 ad=0.386 as=0.386 pd=3.24 ps=3.24
xhs4 spd spd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.33 l=20 ad=0.386 as=0.386 pd=3.24 ps=3.24
xhs5 spd spd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.33 l=20 ad=0.386 as=0.386 pd=3.24 ps=3.24
xhc1 irh spd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ copy, 1.05 drain units, 0.21 of the sense current

* low gate, a PMOS diode at gl takes the reference less a copy of the N sense current
xlr1 gl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.32 uA
xlr2 gl nsl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls1 snd snd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.33 l=20 ad=0.386 as=0.386 pd=3.24 ps=3.24 $ N sense drains, strong inversion for the copy's matching
xls2 snd snd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.33 l=20 ad=0.386 as=0.386 pd=3.24 ps=3.24
xls3 snd snd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.33 l=20 ad=0.386 as=0.386 pd=3.24 ps=3.24
xls4 snd snd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.33 l=20 ad=0.386 as=0.386 pd=3.24 ps=3.24
xls5 snd snd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.33 l=20 ad=0.386 as=0.386 pd=3.24 ps=3.24
xlc1 gl snd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.33 l=20 ad=0.386 as=0.386 pd=3.24 ps=3.24 $ copy, a fifth of the sense current
xlg1 gl gl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate diode, off once the copy exceeds the reference
xlg2 gl gl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo1 irl gl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 into the low DAC diode
xlo2 irl gl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
xcp vp enh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line
xcy2 vy pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line
xck ksu pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick off while pb is clamped
xcn nsl pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line
xcps psl enh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line
xcs snd enh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line
xcsp spd pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line
xcgl gl enh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds a gate line
.ends nanrail_trimref
