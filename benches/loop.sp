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
* The return of rl sits iload*rl below mid-supply, so iload flows out of the held output
* (positive while the amplifier sources). With iload at 0 the return is mid-supply.
cl out 0 {cl}
vret mid ret {iload*rl}
rl out ret {rl}

.control
let return_shift = @vret[dc]

* measure the UGF with the same load and no current
alter vret dc = 0
op
ac dec 40 1k 1g
let gain = -v(out)/v(inr)
meas ac ugf_ref when vdb(gain)=0 fall=1
set ugf_ref = "$&ugf_ref"

* measure with the load current
alter vret dc = return_shift
op
let load_current_ma = (v(out) - v(ret))/@rl[resistance]*1e3
set load_current = "$&load_current_ma"
ac dec 40 1k 1g
let gain = -v(out)/v(inr)
meas ac ugf when vdb(gain)=0 fall=1
let phase = 180*cph(gain)/pi
meas ac phase_ugf find phase at=ugf

* print figures
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
let ugf_shift_pct = 100*abs(ugf/$ugf_ref - 1)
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
