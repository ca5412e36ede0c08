* Nanrail input stage transconductance against common mode
.include cells/nanrail_bias.spice

* supply and bias, enabled
vvdd vdd 0 {vdd}
vpdh pdh 0 0
venh enh 0 {vdd}
xbias vdd 0 pdh enh nb pb nf casn casp abp abn idac nanrail_bias
vdac idac 0 {vdd/2}

* inputs, 1 kohm from a differential source around the common mode
vcm cm 0 {vdd/2}
vdiff diff 0 0
ep inps cm diff 0 0.5
en inns cm diff 0 -0.5
rinp inps inp 1k
rinn inns inn 1k

* folding nodes held where the summing stage holds them
vfta fta 0 {vdd-0.65}
vftb ftb 0 {vdd-0.65}
vfba fba 0 0.5
vfbb fbb 0 0.5
xdut vdd 0 inp inn nb pb ftb fta fbb fba nanrail_input

.control
let vsupply = @vvdd[dc]
let steps = ceil(vsupply/0.04)
let k = 0

* mid-supply gm from a 0.2 mV differential step
alter vcm dc = vsupply/2
alter vdiff dc = -1e-4
op
let i0 = i(vftb) - i(vfta) + i(vfbb) - i(vfba)
set i0 = "$&i0"
alter vdiff dc = 1e-4
op
let gmid = abs(i(vftb) - i(vfta) + i(vfbb) - i(vfba) - $i0)/2e-4
echo "gm_mid_point $&gmid"

* sweep ground to supply in 40 mV steps or less
while k <= steps
  let cmv = k*vsupply/steps
  set cmv = "$&cmv"
  alter vcm dc = $cmv
  alter vdiff dc = -1e-4
  op
  let i0 = i(vftb) - i(vfta) + i(vfbb) - i(vfba)
  set i0 = "$&i0"
  alter vdiff dc = 1e-4
  op
  let gk = abs(i(vftb) - i(vfta) + i(vfbb) - i(vfba) - $i0)/2e-4
  echo "gm_point $cmv $&gk"
  let k = k + 1
end
.endc
.end
