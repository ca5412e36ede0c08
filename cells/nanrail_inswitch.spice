* Nanrail input switches
.subckt nanrail_inswitch vdd vss inp inn vcm inp_i inn_i tmh tmh_b

* Pass the pins in buffer mode
xinp_n inp tmh_b inp_i vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 kohm at mid-supply, ss, 0 C, 3.0 V
xinp_p inp tmh inp_i vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x the N for the lower mobility
xinn_n inn tmh_b inn_i vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 kohm at mid-supply, ss, 0 C, 3.0 V
xinn_p inn tmh inn_i vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x the N for the lower mobility

* Tie both gates to vcm in trim mode
xvcmp_n vcm tmh inp_i vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the input switch
xvcmp_p vcm tmh_b inp_i vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as the input switch
xvcmn_n vcm tmh inn_i vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the input switch
xvcmn_p vcm tmh_b inn_i vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as the input switch
.ends nanrail_inswitch
