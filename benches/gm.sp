* Nanrail input stage transconductance against common mode
.include benches/pins.inc
.include cells/nanrail_bias.spice
.include cells/nanrail_trimref.spice
.include cells/nanrail_sum.spice
.include cells/nanrail_output.spice
.include cells/nanrail_trimdac.spice
.include cells/nanrail_raildac.spice
.include cells/nanrail_ctrl.spice
.include cells/nanrail_inswitch.spice

* Plain Newton iteration first, which the macro's other benches skip (noopiter in benches/pins.inc):
* with noopiter, gmin and source stepping failed on some steps at ss, 3.0 V and fell back to a
* transient op, which made the sweep several times slower.
.option noopiter=0

* supply, shared by the macro and the stage under test
vvdd vdd 0 {vdd}

* whole macro as a buffer at the common mode, which sets the fold nodes
vin in 0 {vdd/2}
rin in inp 1k
vvcm vcm 0 {vdd/2}
rfb out inn 1
cl out 0 100p

* bias of the stage under test, enabled
vpdh pdh 0 0
venh enh 0 {vdd}
xbias vdd 0 pdh enh nb pb nf casn casp abp abn nanrail_bias

* sense lines and gates of the stage under test, DAC lines held at a diode level
xref vdd 0 pdh enh pb idac irh irl nsl psl snd spd nanrail_trimref
vdac idac 0 0.7
virh irh 0 0.7
virl irl 0 0.7

* inputs, 1 kohm from a differential source around the common mode
vcm cm 0 {vdd/2}
vdiff diff 0 dc 0 ac 1
ep inps cm diff 0 0.5
en inns cm diff 0 -0.5
rinp inps inp_t 1k
rinn inns inn_t 1k

* fold nodes, held by controlled sources at the macro's own fold nodes at every common mode
* They pass no signal in the ac run, which excites only the stage under test.
efta fta_h 0 xdut.fta 0 1
eftb ftb_h 0 xdut.ftb 0 1
efba fba_h 0 xdut.fba 0 1
efbb fbb_h 0 xdut.fbb 0 1
vfta fta fta_h 0
vftb ftb ftb_h 0
vfba fba fba_h 0
vfbb fbb fbb_h 0
xstage vdd 0 inp_t inn_t nb pb ftb fta fbb fba nsl psl snd spd nanrail_input

.control
let vsupply = @vvdd[dc]
let steps = ceil(vsupply/0.05)
let k = -1

* mid-supply first, then ground to supply in 50 mV steps or less
while k <= steps
  if k < 0
    let cmv = vsupply/2
  else
    let cmv = k*vsupply/steps
  end
  set cmv = "$&cmv"
  alter vin dc = $cmv
  alter vcm dc = $cmv

  if k < 0
    op
    let hold = v(xdut.fta)
    set hold_fta = "$&hold"
    let hold = v(xdut.ftb)
    set hold_ftb = "$&hold"
    let hold = v(xdut.fba)
    set hold_fba = "$&hold"
    let hold = v(xdut.fbb)
    set hold_fbb = "$&hold"
    echo "fold_nodes_mid $hold_fta $hold_ftb $hold_fba $hold_fbb"
  end

  * gm at 1 Hz, the current into the held fold nodes for each volt between the inputs
  ac lin 1 1 1
  let gk = abs(real(i(vftb) - i(vfta) + i(vfbb) - i(vfba)))
  if k < 0
    echo "gm_mid_point $&gk"
  else
    echo "gm_point $cmv $&gk"
  end
  let k = k + 1
end
.endc
.end
