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

* find the largest loop gain above the UGF
* Past the UGF the gain falls to a first minimum, and a resonance of the cascode
* sources can lift it again there without the phase crossing -180 deg. The margin is
* taken from the highest point after that minimum, or from the -180 deg crossing
* or the end of the sweep where the gain keeps falling.
let magnitude = vdb(gain)
let freq = real(frequency)
let points = length(magnitude)
let k = 1
let worst = -1000
let fallen = 0
let peak_mhz = 0
while k < points - 1
  if freq[k] > ugf
    if fallen = 0
      if magnitude[k] < magnitude[k-1]
        if magnitude[k] <= magnitude[k+1]
          let fallen = 1
        end
      end
    end
    if fallen = 1
      if magnitude[k] > worst
        let worst = magnitude[k]
        let peak_mhz = freq[k]/1e6
      end
    end
    if phase[k] <= -180
      if magnitude[k] > worst
        let worst = magnitude[k]
        let peak_mhz = freq[k]/1e6
      end
      let fallen = 1
    end
  end
  let k = k + 1
end
if worst < -999
  let worst = magnitude[points-1]
  let peak_mhz = freq[points-1]/1e6
end

* print figures
let pm_deg = 180 + phase_ugf
let gain_margin_db = -worst
let ugf_mhz = ugf/1e6
if load_setting = 0
  let ugf_shift_pct = 0
else
  let ugf_shift_pct = 100*abs(ugf/$ugf_ref - 1)
end
let load_cl_pf = @cl[capacitance]*1e12
let load_rl_ohm = @rl[resistance]
echo "pm_deg = $&pm_deg"
echo "gain_margin_db = $&gain_margin_db"
echo "gain_peak_mhz = $&peak_mhz"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_shift_pct = $&ugf_shift_pct"
echo "load_cl_pf = $&load_cl_pf"
echo "load_rl_ohm = $&load_rl_ohm"
echo "load_current_ma = $load_current"
.endc
.end
