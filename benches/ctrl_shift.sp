* Nanrail control block shifter levels

.param vstart=1 pdbit=0 tmbit=0 bits=0

* supplies, vdd ramped from ground in the run without vccd
vvdd vdd 0 pwl(0 {vstart*vdd} 10u {vdd})
vvccd vccd 0 {vccd}

* logic pins through 1 kohm, the code pins alike
vpd pd_s 0 {vccd*pdbit}
rpd pd_s pd 1k
vtm tm_s 0 {vccd*tmbit}
rtm tm_s tm 1k
vbits bits_s 0 {vccd*bits}
rt5 bits_s trim5 1k
rt4 bits_s trim4 1k
rt3 bits_s trim3 1k
rt2 bits_s trim2 1k
rt1 bits_s trim1 1k
rt0 bits_s trim0 1k
rh4 bits_s trim_high4 1k
rh3 bits_s trim_high3 1k
rh2 bits_s trim_high2 1k
rh1 bits_s trim_high1 1k
rh0 bits_s trim_high0 1k
rl4 bits_s trim_low4 1k
rl3 bits_s trim_low3 1k
rl2 bits_s trim_low2 1k
rl1 bits_s trim_low1 1k
rl0 bits_s trim_low0 1k

* out held at ground, away from the cmp trip, and the loads of the macro's lines
vout out 0 0
cenh enh 0 2p
cpdh pdh 0 2p
ctmh tmh 0 1p
ctmhb tmh_b 0 1p
ccmp cmp 0 20f

xdut vdd 0 vccd pd tm trim5 trim4 trim3 trim2 trim1 trim0
+ trim_high4 trim_high3 trim_high2 trim_high1 trim_high0 trim_low4 trim_low3 trim_low2 trim_low1 trim_low0
+ out cmp pdh enh tmh tmh_b t5 t4 t3 t2 t1 t0 h4 h3 h2 h1 h0 l4 l3 l2 l1 l0 nanrail_ctrl

.control
let vsupply = @vvdd[pwl][3]
let vlogic = @vvccd[dc]
set vlogic = "$&vlogic"
set codes = ( t5 t4 t3 t2 t1 t0 h4 h3 h2 h1 h0 l4 l3 l2 l1 l0 )
let worst = 0

* vdd ramps up with vccd at 0 V and pd low, every line held as in power-down
alterparam vstart = 0
alterparam vccd = 0
reset
tran 50n 40u 0 200n
let last = length(time) - 1
let state = 0
foreach line pdh tmh_b
  let state = max(state, vsupply - v($line)[last])
end
foreach line enh tmh $codes
  let state = max(state, v($line)[last])
end
echo "no_vccd_error_v = $&state"
let worst = max(worst, state)

* trim mode, every code pin high
alterparam vstart = 1
alterparam vccd = $vlogic
alterparam tmbit = 1
alterparam bits = 1
reset
tran 50n 20u 0 200n
let last = length(time) - 1
let state = 0
foreach line enh tmh $codes
  let state = max(state, vsupply - v($line)[last])
end
foreach line pdh tmh_b
  let state = max(state, v($line)[last])
end
echo "trim_high_error_v = $&state"
let worst = max(worst, state)

* buffer mode, every code pin low
alterparam tmbit = 0
alterparam bits = 0
reset
tran 50n 20u 0 200n
let last = length(time) - 1
let state = 0
foreach line enh tmh_b
  let state = max(state, vsupply - v($line)[last])
end
foreach line pdh tmh $codes
  let state = max(state, v($line)[last])
end
echo "buffer_low_error_v = $&state"
let worst = max(worst, state)

* powered down from the pin
alterparam pdbit = 1
reset
tran 50n 20u 0 200n
let last = length(time) - 1
let state = 0
foreach line pdh tmh_b
  let state = max(state, vsupply - v($line)[last])
end
foreach line enh tmh $codes
  let state = max(state, v($line)[last])
end
echo "powered_down_error_v = $&state"
let worst = max(worst, state)

echo "shifter_error_v = $&worst"
.endc
.end
