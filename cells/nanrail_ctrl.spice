* Nanrail control block
.subckt nanrail_ctrl vdd vss vccd pd tm trim5 trim4 trim3 trim2 trim1 trim0
+ trim_high4 trim_high3 trim_high2 trim_high1 trim_high0 trim_low4 trim_low3 trim_low2 trim_low1 trim_low0
+ out cmp pdh enh tmh tmh_b t5 t4 t3 t2 t1 t0 h4 h3 h2 h1 h0 l4 l3 l2 l1 l0

* Invert pd on vccd
xpd_p pd_b pd vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xpd_n pd_b pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light load

* Hold power-down with a weak pull-up
* The ten devices in series limit the enabled current to about 0.8 uA at tt, and in power-down they
* raise pd_hold over its drawn wiring within a pd pulse of 100 ns.
* Without vccd the release device is off, so the macro stays powered down.
xhold_up1 pull1 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of ten, 0.8 uA in all
xhold_up2 pull2 vss pull1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of ten
xhold_up3 pull3 vss pull2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of ten
xhold_up4 pull4 vss pull3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of ten
xhold_up5 pull5 vss pull4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of ten
xhold_up6 pull6 vss pull5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of ten
xhold_up7 pull7 vss pull6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of ten
xhold_up8 pull8 vss pull7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of ten
xhold_up9 pull9 vss pull8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of ten
xhold_up10 pd_hold vss pull9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one of ten
xhold_keep pd_hold hold_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 4.5 uA at 3.6 V, a fifteenth of the release device

* Release power-down from vccd
xrelease pd_hold pd_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 15x the keeper at 1.62 V, ss, 0 C, 3.6 V

* Buffer pdh and enh
xhold_inv_p hold_b pd_hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the held node
xhold_inv_n hold_b pd_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhold_buf_p hold_buf hold_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out about 4
xhold_buf_n hold_buf hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out about 4
xenh_p enh hold_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2 pF in about 10 ns at ss, 3.0 V
xenh_n enh hold_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2 pF in about 10 ns at ss, 3.0 V
xpdh_p pdh enh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2 pF in about 10 ns at ss, 3.0 V
xpdh_n pdh enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2 pF in about 10 ns at ss, 3.0 V

* Shift tm
* Each shifter is forced low by pdh through its y side, and enh opens the x side,
* so no current flows while powered down, with or without vccd.
xtm_inv_p tm_b tm vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xtm_inv_n tm_b tm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xtm_set tm_x tm tm_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xtm_gate tm_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xtm_reset tm_y tm_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xtm_force tm_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xtm_load_x tm_x tm_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xtm_load_y tm_y tm_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xtmh_p tmh tm_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch gates and about 1 pF outside
xtmh_n tmh tm_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gates and about 1 pF outside
xtmh_b_p tmh_b tmh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch gates and about 1 pF outside
xtmh_b_n tmh_b tmh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gates and about 1 pF outside

* Shift trim5
xt5_inv_p trim5_b trim5 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xt5_inv_n trim5_b trim5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xt5_set t5_x trim5 t5_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xt5_gate t5_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xt5_reset t5_y trim5_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xt5_force t5_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xt5_load_x t5_x t5_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xt5_load_y t5_y t5_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xt5_out_p t5 t5_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xt5_out_n t5 t5_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim4
xt4_inv_p trim4_b trim4 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xt4_inv_n trim4_b trim4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xt4_set t4_x trim4 t4_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xt4_gate t4_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xt4_reset t4_y trim4_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xt4_force t4_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xt4_load_x t4_x t4_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xt4_load_y t4_y t4_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xt4_out_p t4 t4_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xt4_out_n t4 t4_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim3
xt3_inv_p trim3_b trim3 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xt3_inv_n trim3_b trim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xt3_set t3_x trim3 t3_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xt3_gate t3_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xt3_reset t3_y trim3_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xt3_force t3_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xt3_load_x t3_x t3_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xt3_load_y t3_y t3_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xt3_out_p t3 t3_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xt3_out_n t3 t3_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim2
xt2_inv_p trim2_b trim2 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xt2_inv_n trim2_b trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xt2_set t2_x trim2 t2_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xt2_gate t2_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xt2_reset t2_y trim2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xt2_force t2_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xt2_load_x t2_x t2_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xt2_load_y t2_y t2_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xt2_out_p t2 t2_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xt2_out_n t2 t2_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim1
xt1_inv_p trim1_b trim1 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xt1_inv_n trim1_b trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xt1_set t1_x trim1 t1_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xt1_gate t1_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xt1_reset t1_y trim1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xt1_force t1_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xt1_load_x t1_x t1_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xt1_load_y t1_y t1_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xt1_out_p t1 t1_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xt1_out_n t1 t1_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim0
xt0_inv_p trim0_b trim0 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xt0_inv_n trim0_b trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xt0_set t0_x trim0 t0_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xt0_gate t0_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xt0_reset t0_y trim0_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xt0_force t0_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xt0_load_x t0_x t0_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xt0_load_y t0_y t0_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xt0_out_p t0 t0_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xt0_out_n t0 t0_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim_high4
xh4_inv_p trim_high4_b trim_high4 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xh4_inv_n trim_high4_b trim_high4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xh4_set h4_x trim_high4 h4_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xh4_gate h4_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xh4_reset h4_y trim_high4_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xh4_force h4_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xh4_load_x h4_x h4_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xh4_load_y h4_y h4_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xh4_out_p h4 h4_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xh4_out_n h4 h4_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim_high3
xh3_inv_p trim_high3_b trim_high3 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xh3_inv_n trim_high3_b trim_high3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xh3_set h3_x trim_high3 h3_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xh3_gate h3_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xh3_reset h3_y trim_high3_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xh3_force h3_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xh3_load_x h3_x h3_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xh3_load_y h3_y h3_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xh3_out_p h3 h3_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xh3_out_n h3 h3_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim_high2
xh2_inv_p trim_high2_b trim_high2 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xh2_inv_n trim_high2_b trim_high2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xh2_set h2_x trim_high2 h2_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xh2_gate h2_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xh2_reset h2_y trim_high2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xh2_force h2_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xh2_load_x h2_x h2_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xh2_load_y h2_y h2_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xh2_out_p h2 h2_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xh2_out_n h2 h2_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim_high1
xh1_inv_p trim_high1_b trim_high1 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xh1_inv_n trim_high1_b trim_high1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xh1_set h1_x trim_high1 h1_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xh1_gate h1_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xh1_reset h1_y trim_high1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xh1_force h1_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xh1_load_x h1_x h1_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xh1_load_y h1_y h1_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xh1_out_p h1 h1_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xh1_out_n h1 h1_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim_high0
xh0_inv_p trim_high0_b trim_high0 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xh0_inv_n trim_high0_b trim_high0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xh0_set h0_x trim_high0 h0_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xh0_gate h0_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xh0_reset h0_y trim_high0_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xh0_force h0_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xh0_load_x h0_x h0_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xh0_load_y h0_y h0_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xh0_out_p h0 h0_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xh0_out_n h0 h0_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim_low4
xl4_inv_p trim_low4_b trim_low4 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xl4_inv_n trim_low4_b trim_low4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xl4_set l4_x trim_low4 l4_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xl4_gate l4_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xl4_reset l4_y trim_low4_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xl4_force l4_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xl4_load_x l4_x l4_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xl4_load_y l4_y l4_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xl4_out_p l4 l4_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xl4_out_n l4 l4_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim_low3
xl3_inv_p trim_low3_b trim_low3 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xl3_inv_n trim_low3_b trim_low3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xl3_set l3_x trim_low3 l3_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xl3_gate l3_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xl3_reset l3_y trim_low3_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xl3_force l3_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xl3_load_x l3_x l3_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xl3_load_y l3_y l3_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xl3_out_p l3 l3_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xl3_out_n l3 l3_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim_low2
xl2_inv_p trim_low2_b trim_low2 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xl2_inv_n trim_low2_b trim_low2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xl2_set l2_x trim_low2 l2_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xl2_gate l2_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xl2_reset l2_y trim_low2_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xl2_force l2_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xl2_load_x l2_x l2_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xl2_load_y l2_y l2_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xl2_out_p l2 l2_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xl2_out_n l2 l2_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim_low1
xl1_inv_p trim_low1_b trim_low1 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xl1_inv_n trim_low1_b trim_low1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xl1_set l1_x trim_low1 l1_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xl1_gate l1_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xl1_reset l1_y trim_low1_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xl1_force l1_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xl1_load_x l1_x l1_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xl1_load_y l1_y l1_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xl1_out_p l1 l1_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xl1_out_n l1 l1_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Shift trim_low0
xl0_inv_p trim_low0_b trim_low0 vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balances the N at 1.62 V
xl0_inv_n trim_low0_b trim_low0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xl0_set l0_x trim_low0 l0_s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xl0_gate l0_s enh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, small drop
xl0_reset l0_y trim_low0_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.8x the P at 1.62 V against 3.6 V
xl0_force l0_y pdh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd on the gate, beats the P
xl0_load_x l0_x l0_y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xl0_load_y l0_y l0_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, long, so 1.62 V wins
xl0_out_p l0 l0_x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ one switch gate in the DAC
xl0_out_n l0 l0_x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one switch gate in the DAC

* Compare out with vdd/2
* tmh is forced low by pdh, so this gating also covers power-down and a missing vccd.
xcmp_en_p cmp_up tmh_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, shifts the trip by a few mV
xcmp_in_p cmp_inv out cmp_up vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4:1 centres the trip on vdd/2, long for low crowbar
xcmp_in_n cmp_inv out cmp_down vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4:1 centres the trip on vdd/2, long for low crowbar
xcmp_en_n cmp_down tmh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, shifts the trip by a few mV
xcmp_idle cmp_inv tmh vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds cmp low outside trim mode

* Restore the gain before the vccd inverter
* The second stage copies the first one's ratio, so its trip point adds almost no error.
xcmp_gain_p cmp_buf cmp_inv vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the first stage
xcmp_gain_n cmp_buf cmp_inv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same as the first stage
xcmp_buf_p cmp_buf_b cmp_buf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load, rail-to-rail edge
xcmp_buf_n cmp_buf_b cmp_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load, rail-to-rail edge

* Shift cmp down to vccd
xcmp_out_p cmp cmp_buf_b vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives logic at 1.62 V
xcmp_out_n cmp cmp_buf_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives logic at 1.62 V
.ends nanrail_ctrl
