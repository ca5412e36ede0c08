* Nanrail bias start-up on a slow supply ramp
.param vstart=0
.include benches/pins.inc

* vdd ramps over 100 us with pd low and vccd up, buffer at mid-supply
vvdd vdd 0 pwl(0 {vstart*vdd} 100u {vdd})
vin in 0 pwl(0 {vstart*vdd/2} 100u {vdd/2})
rin in inp 1k
vvcm vcm 0 {vdd/2}
rfb out inn 1
cl out 0 100p

* reference operating point, seeded in the running state
.nodeset v(xdut.nb)=1.05 v(xdut.pb)={vdd-1.3}

.control
tran 100n 160u 0 500n
meas tran iramp avg i(vvdd) from=150u to=160u
set iramp = "$&iramp"

* same supply held, enabled, seeded operating point
alterparam vstart = 1
reset
op
let iref = i(vvdd)
let ramp_bias_error_pct = 100*abs($iramp/iref - 1)
echo "ramp_bias_error_pct = $&ramp_bias_error_pct"
.endc
.end
