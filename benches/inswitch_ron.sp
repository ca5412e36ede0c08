* Nanrail input switch resistance in buffer mode

* supply, buffer mode
vvdd vdd 0 {vdd}
vtmh tmh 0 0
vtmhb tmh_b 0 {vdd}

* each line 10 mV across its switches, centred on mid-supply
* vcm sits at mid-supply as in the macro, so its switches, which are off, carry no current.
vinp inp 0 {vdd/2-5m}
vinpi inp_i 0 {vdd/2+5m}
vinn inn 0 {vdd/2-5m}
vinni inn_i 0 {vdd/2+5m}
vvcm vcm 0 {vdd/2}

xdut vdd 0 inp inn vcm inp_i inn_i tmh tmh_b nanrail_inswitch

.control
op

* resistance of each line and the larger one
let ron_inp_kohm = 10m/abs(i(vinp))/1000
let ron_inn_kohm = 10m/abs(i(vinn))/1000
let ron_kohm = ron_inp_kohm
if ron_inn_kohm > ron_inp_kohm
  let ron_kohm = ron_inn_kohm
end
let mismatch_pct = 100*abs(ron_inp_kohm - ron_inn_kohm)/ron_kohm
echo "ron_inp_kohm = $&ron_inp_kohm"
echo "ron_inn_kohm = $&ron_inn_kohm"
echo "ron_kohm = $&ron_kohm"
echo "ron_mismatch_pct = $&mismatch_pct"
.endc
.end
