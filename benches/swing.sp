* Nanrail output swing at a load current
.param iload=3m
.include benches/pins.inc

* supply, buffer driven to a rail
vvdd vdd 0 {vdd}
vin in 0 {vdd}
rin in inp 1k
vvcm vcm 0 {vdd/2}
rfb out inn 1

* load current, pulled out of the output while it sources
iload out 0 {iload}

.control
let vsupply = @vvdd[dc]

* source the load current near vdd
op
let swing_high_v = vsupply - v(out)
echo "swing_high_v = $&swing_high_v"

* sink the same current near ground
let isink = -@iload[dc]
alter vin dc = 0
alter iload dc = $&isink
op
let swing_low_v = v(out)
echo "swing_low_v = $&swing_low_v"
.endc
.end
