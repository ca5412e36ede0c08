* Nanrail summing stage: room out of triode over the input common mode
* Unit-gain buffer at DC, input from 0.1 V to vdd - 0.1 V. At each input level every MOSFET's
* Vds, Vdsat and Id are listed, and benches/measure.py takes the smallest |Vds| - |Vdsat| of the
* summing stage's conducting devices, so the bench reads a drawn stage whatever its device names.
.include benches/pins.inc

vvdd vdd 0 {vdd}
vin inp 0 dc 1.65
vvcm vcm 0 {vdd/2}
rfb out inn 1

* steps over the input range, fewer in the mismatch rows
.param steps=24
.csparam steps={steps}

.control
* keep running values in variables, each op opens a new plot
let vhi = @vvdd[dc] - 0.1
set vlo = 0.1
set vhi = "$&vhi"
set track = 0

* step evenly over the range at any supply
set k = 0
let count = steps + 1
set count = "$&count"
repeat $count
  let level = $vlo + $k*($vhi - $vlo)/steps
  alter vin dc = level
  echo "margin_point $&level"
  op
  show m : vds vdsat id
  let error = abs(v(out) - v(inp))*1000
  if error > $track
    set track = "$&error"
  end
  let next = $k + 1
  set k = "$&next"
end
echo "dc_track_error_mv = $track"
.endc
.end
