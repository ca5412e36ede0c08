* Nanrail rail gates against the common mode
.include benches/pins.inc

* supply, buffer at the common mode
vvdd vdd 0 {vdd}
vin in 0 {vdd/2}
rin in inp 1k
vvcm vcm 0 {vdd/2}
rfb out inn 1
cl out 0 100p

.control
let vsupply = @vvdd[dc]

* gates at the mid point, each against its reference
let level = vsupply/2
alter vin dc = $&level
op
let high_ref = abs(@m.xdut.xtrimref.xhr1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtrimref.xhr2.msky130_fd_pr__pfet_g5v0d10v5[id])
let high_pct = 100*(high_ref - abs(@m.xdut.xtrimref.xhc1.msky130_fd_pr__nfet_g5v0d10v5[id]))/high_ref
let low_ref = abs(@m.xdut.xtrimref.xlr1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xtrimref.xlr2.msky130_fd_pr__nfet_g5v0d10v5[id])
let low_pct = 100*(abs(@m.xdut.xtrimref.xlg1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtrimref.xlg2.msky130_fd_pr__pfet_g5v0d10v5[id]))/low_ref
echo "gate_point mid $&level $&high_pct $&low_pct $&high_ref $&low_ref"
set mid_high = "$&high_pct"
set mid_low = "$&low_pct"

* gates at the high point, each against its reference
let level = vsupply - 0.3
alter vin dc = $&level
op
let high_ref = abs(@m.xdut.xtrimref.xhr1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtrimref.xhr2.msky130_fd_pr__pfet_g5v0d10v5[id])
let high_pct = 100*(high_ref - abs(@m.xdut.xtrimref.xhc1.msky130_fd_pr__nfet_g5v0d10v5[id]))/high_ref
let low_ref = abs(@m.xdut.xtrimref.xlr1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xtrimref.xlr2.msky130_fd_pr__nfet_g5v0d10v5[id])
let low_pct = 100*(abs(@m.xdut.xtrimref.xlg1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtrimref.xlg2.msky130_fd_pr__pfet_g5v0d10v5[id]))/low_ref
echo "gate_point high $&level $&high_pct $&low_pct $&high_ref $&low_ref"
set high_high = "$&high_pct"
set high_low = "$&low_pct"

* gates at the low point, each against its reference
let level = 0.3
alter vin dc = $&level
op
let high_ref = abs(@m.xdut.xtrimref.xhr1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtrimref.xhr2.msky130_fd_pr__pfet_g5v0d10v5[id])
let high_pct = 100*(high_ref - abs(@m.xdut.xtrimref.xhc1.msky130_fd_pr__nfet_g5v0d10v5[id]))/high_ref
let low_ref = abs(@m.xdut.xtrimref.xlr1.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xtrimref.xlr2.msky130_fd_pr__nfet_g5v0d10v5[id])
let low_pct = 100*(abs(@m.xdut.xtrimref.xlg1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtrimref.xlg2.msky130_fd_pr__pfet_g5v0d10v5[id]))/low_ref
echo "gate_point low $&level $&high_pct $&low_pct $&high_ref $&low_ref"
set low_high = "$&high_pct"
set low_low = "$&low_pct"

* closed at mid-supply, open at its own point
let closed_pct = $mid_high
if $mid_low > closed_pct
  let closed_pct = $mid_low
end
let open_pct = $high_high
if $low_low < open_pct
  let open_pct = $low_low
end
echo "closed_pct = $&closed_pct"
echo "open_pct = $&open_pct"
echo "high_gate_at_low_pct = $low_high"
echo "low_gate_at_high_pct = $high_low"
.endc
.end
