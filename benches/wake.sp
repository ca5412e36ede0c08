* Nanrail wake from power-down into a discharged 100 pF
.include benches/pins.inc

* pd released at 1 us, then raised for 100 ns at 31 us, the shortest power-down
.param pdbit=1 pdlate=0 tpd=1u tpulse=31u wpulse=100n

* supply, buffer at 1.65 V
vvdd vdd 0 {vdd}
vin in 0 1.65
rin in inp 1k
vvcm vcm 0 {vdd/2}
rfb out inn 1

* 100 pF, discharged while out floats in power-down
cl out 0 100p
rbleed out 0 1g

.control
* every code at its lowest end (-32, -16, -16), then at its highest (+31, +15, +15)
foreach code -32 31
  if $code < 0
    alterparam b5 = 1
    alterparam b4 = 0
    alterparam b3 = 0
    alterparam b2 = 0
    alterparam b1 = 0
    alterparam b0 = 0
    alterparam h4 = 1
    alterparam h3 = 0
    alterparam h2 = 0
    alterparam h1 = 0
    alterparam h0 = 0
    alterparam l4 = 1
    alterparam l3 = 0
    alterparam l2 = 0
    alterparam l1 = 0
    alterparam l0 = 0
  else
    alterparam b5 = 0
    alterparam b4 = 1
    alterparam b3 = 1
    alterparam b2 = 1
    alterparam b1 = 1
    alterparam b0 = 1
    alterparam h4 = 0
    alterparam h3 = 1
    alterparam h2 = 1
    alterparam h1 = 1
    alterparam h0 = 1
    alterparam l4 = 0
    alterparam l3 = 1
    alterparam l2 = 1
    alterparam l1 = 1
    alterparam l0 = 1
  end
  reset
  tran 10n 61u 0 20n

  * both wakes are taken from the record by benches/measure.py
  * pdh is kept too, to show that the pulse powered the macro down
  wrdata wake_code_$code v(out)
  wrdata wake_pdh_$code v(xdut.pdh)
end
.endc
.end
