* Nanrail buffer slew, a large step up and down into 100 pF
.include benches/pins.inc
.param rsrc=1k tedge=2n cl=100p

* step from 0.2 V to vdd - 0.2 V at 1 us and back at 8 us
vvdd vdd 0 {vdd}
vin in 0 pwl(0 0.2 1u 0.2 {1u+tedge} {vdd-0.2} 8u {vdd-0.2} {8u+tedge} 0.2)
rin in inp {rsrc}
vvcm vcm 0 {vdd/2}

* buffer with its load
rfb out inn 1
cl out 0 {cl}

.control
save v(out)
tran 1n 15u 0 5n

* settled levels before each edge
meas tran low find v(out) at=0.99u
meas tran high find v(out) at=7.99u
let step = high - low

* slew between 20% and 80% of the step, clear of the ringing at the start and of the settling at the end
let level20 = low + 0.2 * step
let level80 = low + 0.8 * step
meas tran rise20 when v(out)=$&level20 rise=1 td=1u
meas tran rise80 when v(out)=$&level80 rise=1 td=1u
meas tran fall80 when v(out)=$&level80 fall=1 td=8u
meas tran fall20 when v(out)=$&level20 fall=1 td=8u
let slew_rise_vus = 0.6 * step / (rise80 - rise20) / 1e6
let slew_fall_vus = 0.6 * step / (fall20 - fall80) / 1e6
let slew_vus = min(slew_rise_vus, slew_fall_vus)

* ringing, the first swing with the step and the swing back past the start
meas tran back_rise min v(out) from=1u to=1.2u
meas tran back_rise_at min_at v(out) from=1u to=1.2u
let end_rise = back_rise_at + 2n
meas tran kick_rise max v(out) from=1u to=$&end_rise
meas tran back_fall max v(out) from=8u to=8.2u
meas tran back_fall_at max_at v(out) from=8u to=8.2u
let end_fall = back_fall_at + 2n
meas tran kick_fall min v(out) from=8u to=$&end_fall
let ring_kick_rise_mv = 1000 * (kick_rise - low)
let ring_back_rise_mv = 1000 * (low - back_rise)
let ring_kick_fall_mv = 1000 * (high - kick_fall)
let ring_back_fall_mv = 1000 * (back_fall - high)

echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"
echo "slew_vus = $&slew_vus"
echo "slew_step_v = $&step"
echo "ring_kick_rise_mv = $&ring_kick_rise_mv"
echo "ring_back_rise_mv = $&ring_back_rise_mv"
echo "ring_kick_fall_mv = $&ring_kick_fall_mv"
echo "ring_back_fall_mv = $&ring_back_fall_mv"
.endc
.end
