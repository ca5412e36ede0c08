* Nanrail mid-supply trim DAC steps over every code

* supply, enabled in normal mode, half unit off
vvdd vdd 0 {vdd}
vpdh pdh 0 0
vtmh tmh 0 0

* reference line, 32 units of 17.2 nA as the trim reference feeds it at tt
iref vdd iref 550n

* outputs held at the fold nodes, whose sources read the currents
* The macro holds them 0.42 to 0.79 V below vdd over the corners.
via ia 0 {vdd-0.65}
vib ib 0 {vdd-0.65}

* code pins at the shifted levels
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xdut vdd 0 pdh tmh iref t5 t4 t3 t2 t1 t0 ia ib nanrail_trimdac

.control
let vsupply = @vvdd[dc]
let code = -32

* step every code from -32 to +31, sign bit inverted into offset binary
while code <= 31
  let rest = code + 32
  let bit = floor(rest/32)
  let rest = rest - 32*bit
  let level = vsupply*(1 - bit)
  alter vt5 dc = $&level
  let bit = floor(rest/16)
  let rest = rest - 16*bit
  let level = vsupply*bit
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
  if code = -32
    set first = "$&now"
  else
    let step = now - $previous
    if code = -31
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
let mean = ($previous - $first)/63
let step_max_lsb = $step_max/mean
let step_min_lsb = $step_min/mean
let lsb_na = mean*1e9
echo "step_max_lsb = $&step_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "lsb_na = $&lsb_na"
.endc
.end
