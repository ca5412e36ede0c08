* Nanrail logic pins and device under test

* solver
* KLU solves this circuit about a third faster than the default sparse solver. A lone operating
* point of the macro has not converged by plain Newton iteration in any run looked at, so noopiter
* starts it at gmin stepping and saves the hundred failed iterations.
.option klu noopiter

* pd steps from pdbit to pdlate at tpd, and returns to pdbit for wpulse at tpulse
.param pdbit=0 pdlate=0 tpd=1 tpulse=2 wpulse=100n tmbit=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.param h4=0 h3=0 h2=0 h1=0 h0=0 l4=0 l3=0 l2=0 l1=0 l0=0

* logic supply, the deck supplies vdd
vvccd vccd 0 {vccd}

* logic pins
vpd pd_s 0 pwl(0 {vccd*pdbit} {tpd} {vccd*pdbit} {tpd+1n} {vccd*pdlate}
+ {tpulse} {vccd*pdlate} {tpulse+1n} {vccd*pdbit} {tpulse+wpulse} {vccd*pdbit} {tpulse+wpulse+1n} {vccd*pdlate})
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
vh4 h4_s 0 {vccd*h4}
rh4 h4_s trim_high4 1k
vh3 h3_s 0 {vccd*h3}
rh3 h3_s trim_high3 1k
vh2 h2_s 0 {vccd*h2}
rh2 h2_s trim_high2 1k
vh1 h1_s 0 {vccd*h1}
rh1 h1_s trim_high1 1k
vh0 h0_s 0 {vccd*h0}
rh0 h0_s trim_high0 1k
vl4 l4_s 0 {vccd*l4}
rl4 l4_s trim_low4 1k
vl3 l3_s 0 {vccd*l3}
rl3 l3_s trim_low3 1k
vl2 l2_s 0 {vccd*l2}
rl2 l2_s trim_low2 1k
vl1 l1_s 0 {vccd*l1}
rl1 l1_s trim_low1 1k
vl0 l0_s 0 {vccd*l0}
rl0 l0_s trim_low0 1k
ccmp cmp 0 20f

* device under test, the top is not a listed cell
.include cells/nanrail.spice
xdut vdd 0 vccd inp inn out vcm pd tm trim5 trim4 trim3 trim2 trim1 trim0
+ trim_high4 trim_high3 trim_high2 trim_high1 trim_high0 trim_low4 trim_low3 trim_low2 trim_low1 trim_low0 cmp nanrail
