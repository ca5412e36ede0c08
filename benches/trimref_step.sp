* Nanrail trim reference step against temperature
.include cells/nanrail_bias.spice
.include cells/nanrail_input.spice

* supply, bias enabled
vvdd vdd 0 {vdd}
vpdh pdh 0 0
venh enh 0 {vdd}
xbias vdd 0 pdh enh nb pb nf casn casp abp abn nanrail_bias

* DAC reference lines held at a diode level
xdut vdd 0 pdh enh pb idac irh irl nsl psl snd spd nanrail_trimref
vdac idac 0 0.7
virh irh 0 0.7
virl irl 0 0.7

* input stage at mid-supply, fold nodes held where the macro holds them
* Its sense drains and lines close the trim reference's loops, and its gm
* sets the input-referred step.
vinp inp 0 dc {vdd/2} ac 0.5
vinn inn 0 dc {vdd/2} ac 0.5 180
vfta fta 0 {vdd-0.65}
vftb ftb 0 {vdd-0.65}
vfba fba 0 0.5
vfbb fbb 0 0.5
xstage vdd 0 inp inn nb pb ftb fta fbb fba nsl psl snd spd nanrail_input

.control
* step at each temperature, one DAC unit of the 32-unit reference over the pairs' gm
foreach celsius 27 0 110
  option temp=$celsius
  op
  let reference = abs(i(vdac))
  set reference = "$&reference"
  ac lin 1 1k 1k
  let gm = abs(real(i(vftb) - i(vfta))) + abs(real(i(vfbb) - i(vfba)))
  let step = $reference/32/gm
  let step_uv = step*1e6
  let gm_us = gm*1e6
  let reference_na = $reference*1e9
  echo "step_point $celsius $&reference_na $&gm_us $&step_uv"
  set step_$celsius = "$&step"
end

* changes against 27 C
let change_cold = 100*abs($step_0/$step_27 - 1)
let change_hot = 100*abs($step_110/$step_27 - 1)
let step_tc_pct = max(change_cold, change_hot)
let step_uv = $step_27*1e6
echo "step_uv = $&step_uv"
echo "step_cold_pct = $&change_cold"
echo "step_hot_pct = $&change_hot"
echo "step_tc_pct = $&step_tc_pct"
.endc
.end
