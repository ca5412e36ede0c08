* Nanrail wake from power-down into a discharged 100 pF
.include benches/pins.inc
.param pdbit=1 pdlate=0 tpd=1u

* supply, buffer at 1.65 V
vvdd vdd 0 {vdd}
vin in 0 1.65
rin in inp 1k
vvcm vcm 0 {vdd/2}
rfb out inn 1

* 100 pF, discharged while out floats in power-down
cl out 0 100p
rbleed out 0 1g

.control
let trelease = 1u
let tend = 61u
let codes = 0

* pin code -32, then +31
foreach code -32 31
  if $code < 0
    alterparam b5 = 1
    alterparam b4 = 0
    alterparam b3 = 0
    alterparam b2 = 0
    alterparam b1 = 0
    alterparam b0 = 0
  else
    alterparam b5 = 0
    alterparam b4 = 1
    alterparam b3 = 1
    alterparam b2 = 1
    alterparam b1 = 1
    alterparam b0 = 1
  end
  reset
  tran 10n 61u 0 20n

  * final value over the last 5 us, flat to 1 mV and within 20 mV of 1.65 V
  meas tran vfinal avg v(out) from=56u to=61u
  meas tran vlow min v(out) from=56u to=61u
  meas tran vhigh max v(out) from=56u to=61u
  let vlo = vfinal - 5m
  let vhi = vfinal + 5m
  let tlow = 0
  let thigh = 0
  meas tran tlow when v(out)=vlo cross=last
  meas tran thigh when v(out)=vhi cross=last
  let tsettle = tlow
  if thigh > tlow
    let tsettle = thigh
  end
  let wake_us = (tsettle - trelease)*1e6
  let flat = vhigh - vlow
  let offcentre = abs(vfinal - 1.65)
  if flat > 1m
    let wake_us = (tend - trelease)*1e6
  end
  if offcentre > 20m
    let wake_us = (tend - trelease)*1e6
  end
  echo "wake_us = $&wake_us"
  echo "wake_final_v = $&vfinal"
end
.endc
.end
