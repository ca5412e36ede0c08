* Nanrail summing stage: room out of triode over the input common mode
* Unit-gain buffer at DC, input from 0.1 V to vdd - 0.1 V. For each summing-stage
* device the margin is |Vds| - |Vdsat|; the bench prints the smallest over the sweep
* and the device and input level where it falls.
.include benches/pins.inc

vvdd vdd 0 {vdd}
vin inp 0 dc 1.65
vvcm vcm 0 {vdd/2}
rfb out inn 1

.control
let vlo = 0.1
let vhi = @vvdd[dc] - 0.1
* the step gives 25 points over the range at any supply
let vst = (vhi - vlo)/24
dc vin $&vlo $&vhi $&vst
let vin_v = v(inp)
* fold sinks, bottom cascodes, top mirror, top cascodes, level shift, class-AB pair
let m_mna = v(xdut.fba) - abs(@m.xdut.xsum.xmna1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m_mnb = v(xdut.fbb) - abs(@m.xdut.xsum.xmnb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m_mnca = v(xdut.xsum.nma) - v(xdut.fba) - abs(@m.xdut.xsum.xmnca.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m_mncb = v(xdut.ndrv) - v(xdut.fbb) - abs(@m.xdut.xsum.xmncb.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m_mpa = v(vdd) - v(xdut.fta) - abs(@m.xdut.xsum.xmpa1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m_mpb = v(vdd) - v(xdut.ftb) - abs(@m.xdut.xsum.xmpb1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m_mpca = v(xdut.fta) - v(xdut.xsum.pma) - abs(@m.xdut.xsum.xmpca.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m_mpcb = v(xdut.ftb) - v(xdut.pdrv) - abs(@m.xdut.xsum.xmpcb.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m_mnfc = v(xdut.xsum.pma) - v(xdut.xsum.nma) - abs(@m.xdut.xsum.xmnfc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let m_mpab = v(xdut.pdrv) - v(xdut.ndrv) - abs(@m.xdut.xsum.xmpab.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let m_mnab = v(xdut.pdrv) - v(xdut.ndrv) - abs(@m.xdut.xsum.xmnab.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let worst = 10
foreach d mna mnb mnca mncb mpa mpb mpca mpcb mnfc mpab mnab
  let mmin = minimum(m_$d)
  echo "margin_$d = $&mmin"
  if mmin < worst
    let worst = mmin
  end
end
let min_margin_mv = worst*1000
let track = maximum(abs(v(out) - v(inp)))*1000
echo "min_margin_mv = $&min_margin_mv"
echo "dc_track_error_mv = $&track"
.endc
.end
