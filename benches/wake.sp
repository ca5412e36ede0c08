* Nanrail wake from power-down into a discharged 100 pF
.include benches/pins.inc
.param pdbit=1 pdlate=0 tpd=1u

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
* pin code -32, then +31
foreach code -32 31
  if $code < 0
    alterparam b5 = 1
    alterparam b4 = 0
    alterparam b3 = 0
    alterparam b2 = 0
    alterparam b1 = 0
    alterparam b0 = 0
  else
    alterparam b5 = 0
    alterparam b4 = 1
    alterparam b3 = 1
    alterparam b2 = 1
    alterparam b1 = 1
    alterparam b0 = 1
  end
  reset
  tran 10n 61u 0 20n

  * settling is taken from the record by benches/measure.py
  wrdata wake_code_$code v(out)
end
.endc
.end
