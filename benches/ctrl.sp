* Nanrail control block without vccd, at the shifter levels and at the cmp trip
.param vstart=1 vin_frac=0.25 vhold_frac=0.75
.include benches/pins.inc

* supply, ramped from ground in the run without vccd
vvdd vdd 0 pwl(0 {vstart*vdd} 10u {vdd})

* buffer at a quarter of vdd, out held towards three quarters through 100 kohm
* An enabled macro pulls about 16 uA through the hold resistor, a powered-down one none.
vin in 0 {vin_frac*vdd}
rin in inp 1k
vvcm vcm 0 {vdd/2}
rfb out inn 1
vhold hold 0 {vhold_frac*vdd}
rhold out hold 100k

* second control block in trim mode, out swept up and down through 1 kohm
vsweep sweep_s 0 pwl(0 0 5u 0 45u {vdd} 50u {vdd} 90u 0)
rsweep sweep_s sweep 1k
xtrip vdd 0 vccd 0 vccd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sweep trip_cmp
+ trip_pdh trip_enh trip_tmh trip_tmh_b trip_t5 trip_t4 trip_t3 trip_t2 trip_t1 trip_t0
+ trip_h4 trip_h3 trip_h2 trip_h1 trip_h0 trip_l4 trip_l3 trip_l2 trip_l1 trip_l0 nanrail_ctrl
ctrip trip_cmp 0 20f

.control
let vsupply = @vvdd[pwl][3]
let vlogic = @vvccd[dc]
set vlogic = "$&vlogic"

* vdd ramps up with vccd at 0 V and pd low
alterparam vstart = 0
alterparam vccd = 0
reset
tran 50n 40u 0 200n
meas tran ivdd_off avg i(vvdd) from=30u to=40u
meas tran ivccd_off avg i(vvccd) from=30u to=40u
meas tran out_off find v(out) at=40u
meas tran pdh_off find v(xdut.pdh) at=40u
let ioff_ua = (abs(ivdd_off) + abs(ivccd_off))*1e6
let out_leak_ua = abs(out_off - 0.75*vsupply)/100e3*1e6
let pdh_error = vsupply - pdh_off
echo "ioff_ua = $&ioff_ua"
echo "out_leak_ua = $&out_leak_ua"
set pdh_error = "$&pdh_error"

* trim mode, every bit high, cmp trip swept on the second block
alterparam vstart = 1
alterparam vccd = $vlogic
alterparam tmbit = 1
alterparam b5 = 1
alterparam b4 = 1
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
alterparam h4 = 1
alterparam h3 = 1
alterparam h2 = 1
alterparam h1 = 1
alterparam h0 = 1
alterparam l4 = 1
alterparam l3 = 1
alterparam l2 = 1
alterparam l1 = 1
alterparam l0 = 1
reset
tran 50n 90u 0 100n
meas tran trip_rise when v(trip_cmp)={$vlogic/2} rise=1
meas tran trip_fall when v(trip_cmp)={$vlogic/2} fall=1
let trip_up = vsupply*(trip_rise - 5u)/40u
let trip_down = vsupply*(90u - trip_fall)/40u
let trip_error = vector(2)
let trip_error[0] = abs(trip_up - vsupply/2)
let trip_error[1] = abs(trip_down - vsupply/2)
let cmp_trip_error_mv = 1000*maximum(trip_error)
echo "cmp_trip_up_v = $&trip_up"
echo "cmp_trip_down_v = $&trip_down"
echo "cmp_trip_error_mv = $&cmp_trip_error_mv"
let last = length(time) - 1
let error = vector(19)
let error[0] = vsupply - v(xdut.tmh)[last]
let error[1] = vsupply - v(xdut.t5)[last]
let error[2] = vsupply - v(xdut.t4)[last]
let error[3] = vsupply - v(xdut.t3)[last]
let error[4] = vsupply - v(xdut.t2)[last]
let error[5] = vsupply - v(xdut.t1)[last]
let error[6] = vsupply - v(xdut.t0)[last]
let error[7] = vsupply - v(xdut.enh)[last]
let error[8] = v(xdut.pdh)[last]
let error[9] = vsupply - v(xdut.h4)[last]
let error[10] = vsupply - v(xdut.h3)[last]
let error[11] = vsupply - v(xdut.h2)[last]
let error[12] = vsupply - v(xdut.h1)[last]
let error[13] = vsupply - v(xdut.h0)[last]
let error[14] = vsupply - v(xdut.l4)[last]
let error[15] = vsupply - v(xdut.l3)[last]
let error[16] = vsupply - v(xdut.l2)[last]
let error[17] = vsupply - v(xdut.l1)[last]
let error[18] = vsupply - v(xdut.l0)[last]
let high_error = maximum(error)
set high_error = "$&high_error"

* normal mode, every bit low
alterparam tmbit = 0
alterparam b5 = 0
alterparam b4 = 0
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
alterparam h4 = 0
alterparam h3 = 0
alterparam h2 = 0
alterparam h1 = 0
alterparam h0 = 0
alterparam l4 = 0
alterparam l3 = 0
alterparam l2 = 0
alterparam l1 = 0
alterparam l0 = 0
reset
tran 50n 20u 0 200n
let last = length(time) - 1
let error = vector(19)
let error[0] = v(xdut.tmh)[last]
let error[1] = v(xdut.t5)[last]
let error[2] = v(xdut.t4)[last]
let error[3] = v(xdut.t3)[last]
let error[4] = v(xdut.t2)[last]
let error[5] = v(xdut.t1)[last]
let error[6] = v(xdut.t0)[last]
let error[7] = vsupply - v(xdut.enh)[last]
let error[8] = v(xdut.pdh)[last]
let error[9] = v(xdut.h4)[last]
let error[10] = v(xdut.h3)[last]
let error[11] = v(xdut.h2)[last]
let error[12] = v(xdut.h1)[last]
let error[13] = v(xdut.h0)[last]
let error[14] = v(xdut.l4)[last]
let error[15] = v(xdut.l3)[last]
let error[16] = v(xdut.l2)[last]
let error[17] = v(xdut.l1)[last]
let error[18] = v(xdut.l0)[last]
let low_error = maximum(error)
set low_error = "$&low_error"

* powered down from the pin
alterparam pdbit = 1
alterparam pdlate = 1
reset
tran 50n 20u 0 200n
let last = length(time) - 1
let error = vector(5)
let error[0] = vsupply - v(xdut.pdh)[last]
let error[1] = v(xdut.enh)[last]
let error[2] = $pdh_error
let error[3] = $high_error
let error[4] = $low_error
let shifter_error_v = maximum(error)
echo "shifter_error_v = $&shifter_error_v"
.endc
.end
