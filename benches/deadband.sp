* Nanrail trim decision from the far rail
.include benches/pins.inc
.param tmbit=1

* trim mode, loads of the trim search
vvdd vdd 0 {vdd}
vin in 0 {vdd/2}
rin in inp 1k
rinn inn in 1k
vvcm vcm 0 {vdd/2}
cload out 0 100p

* residual current into the inp side of the pair, behind the input switch's resistance
iresidual 0 xdut.inp_i dc 0 ac 0 pwl(0 0 1 0)

* out held at vdd/2 and the driver gate held, each through a switch resistor
vhold hold 0 {vdd/2}
rhold hold out 1m
vgate gate 0 0
rgate gate xdut.pdrv 1e12

.control
* make the vectors before the first analysis, so they live in the const plot
let x0 = 0
let x1 = 0
let x2 = 0
let f0 = 0
let f1 = 0
let d0 = 0
let d1 = 0
let step = 0
let held_ua = 0
let balance = 0
let ohms_per_amp = 0
let gate_balance = 0
let itest = 0
let gm_us = 0
let low = 0
let up = 0
let high = 0
let down = 0
let level = 0
let flip_up_ms = 0
let flip_down_ms = 0
let delta = 100n
let residual = 20u
let far = 2m
let vsupply = @vvdd[dc]
let level_mid = vsupply/2
let level_high = vsupply - 0.3
let level_low = 0.3
let residual_uv = residual*1e6
echo "residual_uv = $&residual_uv"

foreach point mid high low
  let level = level_{$point}
  alter vin dc = $&level
  alter vvcm dc = $&level
  alter iresidual dc = 0
  alter rhold = 1m
  save all

  * find the residual current that balances out at vdd/2, by secant steps on the held current
  op
  let x0 = 0
  let f0 = i(vhold)
  let d0 = v(xdut.inp_i) - v(xdut.inn_i)
  let x1 = delta
  alter iresidual dc = $&x1
  op
  let f1 = i(vhold)
  let d1 = v(xdut.inp_i) - v(xdut.inn_i)
  let ohms_per_amp = (d1 - d0)/delta
  let step = 0
  while step < 8
    if abs(f1) < 10n
      break
    end
    if f1 = f0
      break
    end
    let x2 = x1 - f1*(x1 - x0)/(f1 - f0)
    let x0 = x1
    let f0 = f1
    let x1 = x2
    alter iresidual dc = $&x1
    op
    let f1 = i(vhold)
    let step = step + 1
  end
  let balance = x1
  let held_ua = 1e6*f1
  let gate_balance = v(xdut.pdrv)
  let itest = residual/ohms_per_amp
  echo "$point: balance current $&balance A, held $&held_ua uA, input $&ohms_per_amp ohm, gate $&gate_balance V"
  echo "held_{$point}_ua = $&held_ua"

  * gm into the driver gates, gates and out held at balance
  alter vgate dc = $&gate_balance
  alter rgate = 1m
  op
  alter iresidual ac = 1
  ac lin 1 1 1
  let gm_us = 1e6*abs(i(vgate))/abs(v(xdut.inp_i) - v(xdut.inn_i))
  echo "gm_{$point}_us = $&gm_us"

  * out from each rail across vdd/2, 1 ms in the far rail before each step
  * Each step leaves 8 ms for cmp to flip, and benches/measure.py scales the flip time to the bit's settling.
  alter iresidual ac = 0
  alter rgate = 1e12
  alter rhold = 1e12
  let low = balance - far/ohms_per_amp
  let up = balance + itest
  let high = balance + far/ohms_per_amp
  let down = balance - itest
  alter @iresidual[pwl] = [ 0 $&low 1m $&low 1.001m $&up 9m $&up 9.001m $&high 10m $&high 10.001m $&down 18m $&down ]
  save v(cmp) v(vccd)
  tran 5u 18m 0 20u
  let half_vccd = v(vccd)[0]/2
  meas tran rise_time when v(cmp)=$&half_vccd rise=1 from=1m to=9m
  meas tran fall_time when v(cmp)=$&half_vccd fall=1 from=10m to=18m
  let flip_up_ms = (rise_time - 1.001m)*1e3
  let flip_down_ms = (fall_time - 10.001m)*1e3
  echo "flip_up_{$point}_ms = $&flip_up_ms"
  echo "flip_down_{$point}_ms = $&flip_down_ms"
  alter iresidual pwl = [ 0 0 1 0 ]
end
.endc
.end
