* Nanrail open-loop phase margin, output held at mid-supply
.param cmfrac=0.5 cl=100p rl=1e12
.include benches/pins.inc

* supply and common mode
vvdd vdd 0 {vdd}
vin in 0 {cmfrac*vdd}
rin in inp 1k
vvcm vcm 0 {vdd/2}

.include benches/servo.inc

* load, rl returns to mid-supply and is open by default
cl out 0 {cl}
rl out mid {rl}

.control
op
ac dec 40 1k 1g
let gain = -v(out)/v(inr)
meas ac ugf when vdb(gain)=0 fall=1
let phase = 180*cph(gain)/pi
meas ac phase_ugf find phase at=ugf
let pm_deg = 180 + phase_ugf
let load_cl_pf = @cl[capacitance]*1e12
let load_rl_ohm = @rl[resistance]
echo "pm_deg = $&pm_deg"
echo "load_cl_pf = $&load_cl_pf"
echo "load_rl_ohm = $&load_rl_ohm"
.endc
.end
