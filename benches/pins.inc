* Nanrail logic pins and device under test

* pd steps from pdbit to pdlate at tpd
.param pdbit=0 pdlate=0 tpd=1 tmbit=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

* logic supply, the deck supplies vdd
vvccd vccd 0 {vccd}

* logic pins
vpd pd_s 0 pwl(0 {vccd*pdbit} {tpd} {vccd*pdbit} {tpd+1n} {vccd*pdlate})
rpd pd_s pd 1k
vtm tm_s 0 {vccd*tmbit}
rtm tm_s tm 1k
vb5 b5_s 0 {vccd*b5}
rb5 b5_s trim5 1k
vb4 b4_s 0 {vccd*b4}
rb4 b4_s trim4 1k
vb3 b3_s 0 {vccd*b3}
rb3 b3_s trim3 1k
vb2 b2_s 0 {vccd*b2}
rb2 b2_s trim2 1k
vb1 b1_s 0 {vccd*b1}
rb1 b1_s trim1 1k
vb0 b0_s 0 {vccd*b0}
rb0 b0_s trim0 1k
ccmp cmp 0 20f

* device under test, the top is not a listed cell
.include cells/nanrail.spice
xdut vdd 0 vccd inp inn out vcm pd tm trim5 trim4 trim3 trim2 trim1 trim0 cmp nanrail
