* Nanrail summing stage mirror matching
.include benches/pins.inc
.include cells/nanrail_bias.spice
.include cells/nanrail_trimref.spice
.include cells/nanrail_input.spice
.include cells/nanrail_output.spice
.include cells/nanrail_trimdac.spice
.include cells/nanrail_raildac.spice
.include cells/nanrail_ctrl.spice
.include cells/nanrail_inswitch.spice

* supply, shared by the macro and the stage under test
vvdd vdd 0 {vdd}

* whole macro as a buffer at mid-supply, which sets the levels
vin in 0 {vdd/2}
rin in inp 1k
vvcm vcm 0 {vdd/2}
rfb out inn 1
cl out 0 100p

* bias of the stage under test, enabled
vpdh pdh 0 0
venh enh 0 {vdd}
xbias vdd 0 pdh enh nb pb nf casn casp abp abn nanrail_bias

* stage under test, every cascode off
* With the cascodes off each fold source reads one unit group alone. A held fold node
* would otherwise turn a cascode's threshold error into a current error that the
* floating fold node of the macro never sees.
vcaspoff caspoff 0 {vdd}
vcasnoff casnoff 0 0
xsum vdd 0 nf casnoff caspoff abp abn fta ftb fba fbb pdrv ndrv nanrail_sum

* fold nodes, driver gates and mirror gate, copied from the macro
* The mirror gate pma is an inner node of the stage. With the fold nodes held nothing
* else sets it, so it is driven by name like the ports.
vfta fta 0 {vdd-0.65}
vftb ftb 0 {vdd-0.65}
vfba fba 0 0.5
vfbb fbb 0 0.5
vpdrv pdrv 0 {vdd-1.5}
vndrv ndrv 0 1.0
vpma xsum.pma 0 {vdd-1.5}

.control
* levels of the macro at mid-supply
op
let hold = v(xdut.fta)
set hold_fta = "$&hold"
let hold = v(xdut.ftb)
set hold_ftb = "$&hold"
let hold = v(xdut.fba)
set hold_fba = "$&hold"
let hold = v(xdut.fbb)
set hold_fbb = "$&hold"
let hold = v(xdut.pdrv)
set hold_pdrv = "$&hold"
let hold = v(xdut.ndrv)
set hold_ndrv = "$&hold"
let hold = v(xdut.xsum.pma)
set hold_pma = "$&hold"
echo "macro_levels $hold_fta $hold_ftb $hold_fba $hold_fbb $hold_pdrv $hold_ndrv $hold_pma"

* unit groups of the stage under test at those levels
alter vfta dc = $hold_fta
alter vftb dc = $hold_ftb
alter vfba dc = $hold_fba
alter vfbb dc = $hold_fbb
alter vpdrv dc = $hold_pdrv
alter vndrv dc = $hold_ndrv
alter vpma dc = $hold_pma
op
let mirror_a = i(vfta)
let mirror_b = i(vftb)
let sink_a = -i(vfba)
let sink_b = -i(vfbb)
echo "group_currents $&mirror_a $&mirror_b $&sink_a $&sink_b"

* output group against mirror-branch group, and the fold sinks alike
let fold_error_pct = 100*abs(mirror_b - mirror_a)/mirror_a
let fold_branch_ua = 1e6*mirror_a
let sink_error_pct = 100*abs(sink_b - sink_a)/sink_a
echo "fold_error_pct = $&fold_error_pct"
echo "fold_branch_ua = $&fold_branch_ua"
echo "sink_error_pct = $&sink_error_pct"
.endc
.end
