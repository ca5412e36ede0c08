* Nanrail input stage transconductance against common mode
.include benches/pins.inc
.include cells/nanrail_bias.spice
.include cells/nanrail_trimref.spice
.include cells/nanrail_sum.spice
.include cells/nanrail_output.spice
.include cells/nanrail_trimdac.spice
.include cells/nanrail_raildac.spice
.include cells/nanrail_ctrl.spice

* supply, shared by the macro and the stage under test
vvdd vdd 0 {vdd}

* whole macro as a buffer at the common mode, which sets the fold nodes
* vin carries the common mode; vcm and the stage's inputs follow it, so one DC sweep moves all three.
vin in 0 {vdd/2}
rin in inp 1k
evcm vcm 0 in 0 1
rfb out inn 1
cl out 0 100p

* bias of the stage under test, enabled
vpdh pdh 0 0
venh enh 0 {vdd}
xbias vdd 0 pdh enh nb pb nf casn casp abp abn nanrail_bias

* inputs, 1 kohm from sources 0.1 mV either side of the common mode
ecm cm 0 in 0 1
vdiff diff 0 1e-4
ep inps cm diff 0 0.5
en inns cm diff 0 -0.5
rinp inps inp_t 1k
rinn inns inn_t 1k

* Two copies of the stage under test, one with the differential input at +0.1 mV and one at
* -0.1 mV, so that one operating point gives both currents. Each has its own DAC reference block
* for its sense lines and gates, DAC lines held at a diode level, and its fold nodes held where the
* macro's summing stage holds them at each common mode. The copies are alike only without
* mismatch, so the control block prints no mid-supply point in a mismatch run (rmismatch).
xrefh vdd 0 pdh enh pb idac irh irl nslh pslh sndh spdh nanrail_trimref
xrefl vdd 0 pdh enh pb idac irh irl nsll psll sndl spdl nanrail_trimref
vdac idac 0 0.7
virh irh 0 0.7
virl irl 0 0.7

eftah ftah 0 xdut.fta 0 1
eftbh ftbh 0 xdut.ftb 0 1
efbah fbah 0 xdut.fba 0 1
efbbh fbbh 0 xdut.fbb 0 1
xstageh vdd 0 inp_t inn_t nb pb ftbh ftah fbbh fbah nslh pslh sndh spdh nanrail_input

eftal ftal 0 xdut.fta 0 1
eftbl ftbl 0 xdut.ftb 0 1
efbal fbal 0 xdut.fba 0 1
efbbl fbbl 0 xdut.fbb 0 1
xstagel vdd 0 inn_t inp_t nb pb ftbl ftal fbbl fbal nsll psll sndl spdl nanrail_input

rmismatch mismatch 0 {1 + MC_MM_SWITCH}

.control
* ground to supply in an even number of steps of 50 mV or less, so that mid-supply is a point
* One DC sweep holds every point, one operating point each.
let vsupply = @vvdd[dc]
let steps = 2*ceil(vsupply/0.1)
let stepv = vsupply/steps
set vsupply = "$&vsupply"
set stepv = "$&stepv"

* output current of each copy into its fold nodes, gm from the difference
dc vin 0 $vsupply $stepv
let ihigh = i(eftbh) - i(eftah) + i(efbbh) - i(efbah)
let ilow = i(eftbl) - i(eftal) + i(efbbl) - i(efbal)
let gm = abs(ihigh - ilow)/2e-4
let cm = v(in)
let points = length(gm)

let k = 0
while k < points
  let c = cm[k]
  let g = gm[k]
  echo "gm_point $&c $&g"
  let k = k + 1
end

* mid-supply only from a sweep of the expected points without mismatch, so that a short sweep or a
* mismatch run fails the post
let mismatch_on = @rmismatch[resistance] - 1
if points = steps + 1 & mismatch_on = 0
  let middle = steps/2
  let g = gm[middle]
  echo "gm_mid_point $&g"
end
.endc
.end
