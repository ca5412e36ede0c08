# Nanrail input switch layout

source [file join [file dirname [info script]] rows.tcl]

# trunks mirrored about vcm, each gate line beside one input
block nanrail_inswitch {tmh inp inp_i vcm inn_i inn tmh_b vdd vss}

# switches mirrored about the row centre
# I and V are the inp side's input and vcm switches, J and W those of inn. The inn
# side has drain and source swapped, so that its strips mirror those of the inp side
# and the two vcm strips meet in the middle.
group nswitch nfet 8 0.5 DIVWJD {
    I {tmh_b inp inp_i} V {tmh inp_i vcm} W {tmh vcm inn_i} J {tmh_b inn_i inn}
} vss
group pswitch pfet 16 0.5 DIVWJD {
    I {tmh inp inp_i} V {tmh_b inp_i vcm} W {tmh_b vcm inn_i} J {tmh inn_i inn}
} vdd

# trunks, ports, checks and area
finish {}
quit -noprompt
