* Nanrail quiescent and power-down supply current
.include benches/pins.inc
.param pdbit=0 pdlate=1 tpd=40u

* supply, buffer at mid-supply with the trim at mid-code
vvdd vdd 0 {vdd}
vin in 0 {vdd/2}
rin in inp 1k
vvcm vcm 0 {vdd/2}
rfb out inn 1
cl out 0 100p

.control
tran 50n 100u 0 200n

* enabled, averaged over the last 10 us before power-down
meas tran ivdd_on avg i(vvdd) from=30u to=40u
meas tran ivccd_on avg i(vvccd) from=30u to=40u
let iq_ma = -(ivdd_on + ivccd_on)*1e3
echo "iq_ma = $&iq_ma"

* powered down, both supplies, after 50 us
meas tran ivdd_off avg i(vvdd) from=90u to=100u
meas tran ivccd_off avg i(vvccd) from=90u to=100u
let ipd_ua = (abs(ivdd_off) + abs(ivccd_off))*1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
