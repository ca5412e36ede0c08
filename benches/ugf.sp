* Nanrail unit-gain frequency against common mode
.param cm=0

* sweep split for runs side by side, every parts-th point from part
.param part=0 parts=1
.include benches/pins.inc

* supply and common mode
vvdd vdd 0 {vdd}
vin in 0 {cm}
rin in inp 1k
vvcm vcm 0 {vdd/2}

.include benches/servo.inc

* shunt every node to ground through 1e12 ohm
* With the output stage extracted, the operating point at a common mode of 0.39 V at ss failed
* gmin and source stepping, and the transient op that ngspice falls back on left out at ground.
* The shunts let gmin stepping finish there, and carry at most 3.6 pA from a node.
.option rshunt=1e12

* 100 pF
cl out 0 100p

* split of the sweep, read by the control block
vpart part 0 {part}
vparts parts 0 {parts}

.control
let vsupply = @vvdd[dc]

* keep out alone, 80 ac sweeps of every node fill gigabytes
save v(out)
let steps = ceil(vsupply/0.05)
let parts = @vparts[dc]
let k = @vpart[dc]

* mid-supply first
* each ac finds its own operating point first
alter vin dc = vsupply/2
ac dec 40 10k 100meg
meas ac ugf when vdb(out)=0 fall=1
echo "ugf_mid_point $&ugf"

* sweep ground to supply in 50 mV steps or less
while k <= steps
  let cmv = k*vsupply/steps
  set cmv = "$&cmv"
  alter vin dc = $cmv
  ac dec 40 10k 100meg
  meas ac ugfk when vdb(out)=0 fall=1
  echo "ugf_point $cmv $&ugfk"
  let k = k + parts
end
.endc
.end
