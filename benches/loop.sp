* Nanrail open-loop phase margin, output held at mid-supply
.param cmfrac=0.5 cl=100p rl=1e12 iload=0
.include benches/pins.inc

* supply and common mode
vvdd vdd 0 {vdd}
vin in 0 {cmfrac*vdd}
rin in inp 1k
vvcm vcm 0 {vdd/2}

.include benches/servo.inc

* load, rl open by default
* rl returns to mid-supply and iload is drawn from the held output (positive while the
* amplifier sources), so with rl in place the load is that of 300 ohm to a shifted return.
cl out 0 {cl}
rl out mid {rl}
iload out 0 dc {iload}

.control
let load_setting = @iload[dc]

* measure the UGF with the same load and no current
* A point with no load current is its own reference.
if load_setting = 0
  set ugf_ref = "0"
else
  alter iload dc = 0
  op
  ac dec 150 100k 1g
  let gain = -v(out)/v(inr)
  meas ac ugf_ref when vdb(gain)=0 fall=1
  set ugf_ref = "$&ugf_ref"
end

* measure with the load current
alter iload dc = load_setting
op
let load_current_ma = (load_setting + (v(out) - v(mid))/@rl[resistance])*1e3
set load_current = "$&load_current_ma"
ac dec 150 100k 1g
let gain = -v(out)/v(inr)
meas ac ugf when vdb(gain)=0 fall=1
let phase = 180*cph(gain)/pi
meas ac phase_ugf find phase at=ugf

* write the loop gain for the margin
* benches/measure.py loop takes the gain margin from this curve (see there).
let magnitude = vdb(gain)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt magnitude phase

* print figures
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
if load_setting = 0
  let ugf_shift_pct = 0
else
  let ugf_shift_pct = 100*abs(ugf/$ugf_ref - 1)
end
let load_cl_pf = @cl[capacitance]*1e12
let load_rl_ohm = @rl[resistance]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_shift_pct = $&ugf_shift_pct"
echo "load_cl_pf = $&load_cl_pf"
echo "load_rl_ohm = $&load_rl_ohm"
echo "load_current_ma = $load_current"
.endc
.end
