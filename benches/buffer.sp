* Nanrail unit-gain buffer tracking a slow ramp
.include benches/pins.inc

* supply and input ramp, 0.1 V to vdd - 0.1 V in 1 ms
vvdd vdd 0 {vdd}
vin in 0 pwl(0 0.1 20u 0.1 1020u {vdd-0.1} 1100u {vdd-0.1})
rin in inp 1k
vvcm vcm 0 {vdd/2}

* buffer with 100 pF
rfb out inn 1
cl out 0 100p

.control
tran 0.2u 1040u 0 1u
let err = abs(v(out)-v(inp))
meas tran errmax max err from=30u to=1020u
let track_error_mv = errmax*1000
echo "track_error_mv = $&track_error_mv"
.endc
.end
