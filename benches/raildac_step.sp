* Nanrail rail trim DAC steps over every code

* supply, enabled
vvdd vdd 0 {vdd}
vpdh pdh 0 0

* reference line, 16 units of 17.2 nA as its gate passes it at its trim point at tt
iref vdd iref 275n

* outputs held at the fold nodes, whose sources read the currents
* The macro holds them 0.42 to 0.79 V below vdd over the corners.
via ia 0 {vdd-0.65}
vib ib 0 {vdd-0.65}

* code pins at the shifted levels
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut vdd 0 pdh iref t4 t3 t2 t1 t0 ia ib nanrail_raildac

.control
let vsupply = @vvdd[dc]
let code = -16

* step every code from -16 to +15, sign bit inverted into offset binary
while code <= 15
  let rest = code + 16
  let bit = floor(rest/16)
  let rest = rest - 16*bit
  let level = vsupply*(1 - bit)
  alter vt4 dc = $&level
  let bit = floor(rest/8)
  let rest = rest - 8*bit
  let level = vsupply*bit
  alter vt3 dc = $&level
  let bit = floor(rest/4)
  let rest = rest - 4*bit
  let level = vsupply*bit
  alter vt2 dc = $&level
  let bit = floor(rest/2)
  let rest = rest - 2*bit
  let level = vsupply*bit
  alter vt1 dc = $&level
  let level = vsupply*rest
  alter vt0 dc = $&level
  op

  * correction current, ia against the fixed ib
  * Each op opens a new plot, so the running figures are kept as variables.
  let now = i(vib) - i(via)
  echo "dac_point $&code $&now"
  if code = -16
    set first = "$&now"
  else
    let step = now - $previous
    if code = -15
      set step_max = "$&step"
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set previous = "$&now"
  let code = code + 1
end

* steps against the mean step
let mean = ($previous - $first)/31
let step_max_lsb = $step_max/mean
let step_min_lsb = $step_min/mean
let lsb_na = mean*1e9
echo "step_max_lsb = $&step_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "lsb_na = $&lsb_na"
.endc
.end
