# Input switch lines of unequal capacitance

## Symptom
The first build of the input switch leaf passed DRC and LVS, but its extraction gave the two input lines different wiring capacitance: 16.5 fF on `inp` against 17.6 fF on `inn`, and 24.2 fF on `inp_i` against 23.0 fF on `inn_i`. The rows themselves were mirrored about their centres.

## Cause
The trunks lay in the order of the ports (`inp inp_i vcm inn_i inn tmh tmh_b`), so `inn` ran beside the `tmh` trunk and `inp` at the free edge of the channel. The P row was also drawn in the reverse order of the N row, to balance the bus tracks between the two rows, but that made the `inn` trunk run 6.4 um further and cross more buses than the `inp` trunk.

## Fix
The trunks are mirrored about `vcm`, with one gate line outside each input (`tmh inp inp_i vcm inn_i inn tmh_b`), and both rows are drawn in the same order. The extraction now gives 16.7 fF on `inp` against 16.3 fF on `inn`, and 21.4 fF on `inp_i` against 21.5 fF on `inn_i`.
