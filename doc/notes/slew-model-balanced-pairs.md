# Model slew from the pairs at balance, 13 to 18% under the transistors

## Symptom
The datasheet's slew rate was the model's, the two pair currents at balance at mid-supply over the Miller capacitance: 2.80, 1.80 and 5.59 V/us at tt, ss and ff (`signoff sim signoff/nanrail.toml model --corner CORNER` before the change). The `slew` bench steps the buffer from 0.2 V to vdd - 0.2 V and back into 100 pF and takes each edge between 20% and 80%. It reads 3.38 and 3.44 V/us (rising and falling) at tt, 2.28 and 2.21 V/us at ss and 6.42 and 6.81 V/us at ff (`signoff sim signoff/nanrail.toml slew model`, extracted input stage). Against the slower edge the model read 17% low at tt, 18% at ss and 13% at ff.

## Currents while slewing
A copy of the generated `slew` deck at ss was run in plain ngspice with the input stage on its schematic, so that the pair devices keep their names, with a 0 V source in series with each Miller capacitor and the currents of the pairs, monitors, tails, fold sinks, top mirror, cascodes and class-AB devices saved. Its edges read 2.29 and 2.22 V/us. The table gives averages over parts of each edge in uA. Each pair current is the difference of its two sides.

| Part of the step | Slew | Both Miller capacitors | N pair | P pair | N tail | P tail | P monitor, of its tail | Output branch |
|---|---|---|---|---|---|---|---|---|
| rising, 0.7 to 1.4 V | 1.93 V/us | 13.0 | 8.8 | 4.4 | 24.4 | 23.5 | 15.4 of 17.6 | 17.0 |
| rising, 2.0 to 2.4 V | 3.31 V/us | 22.3 | 21.8 | 0.0 | 23.2 | 16.0 | 0.0 of 1.2 | 11.7 |
| falling, 2.3 to 1.6 V | 2.09 V/us | 13.8 | 8.1 | 5.6 | 24.3 | 24.5 | 16.1 of 18.4 | 25.7 |
| falling, 1.0 to 0.6 V | 3.21 V/us | 21.1 | 0.0 | 20.8 | 16.0 | 23.2 | 16.3 of 17.5 | 13.6 |

At rest each pair tail carries four units of 6.17 uA (24.7 uA for the N tail with `out` at 2.8 V), and the output branch 12 uA with `out` at 0.2 V and 24 uA at 2.8 V.

- The Miller capacitors carry the steered pair currents and nothing else, to within 0.5 uA. The fold sinks and the top mirror pass the pair currents around the folds. The output branch through the class-AB devices moves by up to 5 uA but carries as much in as out, so it adds nothing. The driver gates move by less than 60 mV over the whole edge while the drivers pass the 0.2 to 0.3 mA of the load, so their 0.66 pF takes under 0.1 uA.
- The step crosses the dead zone of one pair. On a rising edge, once `out` passes about 1.6 V at ss, the common sources of the P pair and the P monitor reach vdd, the P monitor stops feeding the N tail, and the N pair carries the whole tail at 3.3 V/us against 1.9 V/us below. A falling edge does the same with the N side below about 1.1 V. About 40% of the 20 to 80% window lies there, while the model took the balanced point at mid-supply, where both pairs carry about one unit.
- Where both pairs work, the P monitor passes 2.2 to 2.3 uA less than its tail carries, and the N pair draws that much more from its own tail. The monitor's off device, whose gate is held at the input while its source and well follow `out` on a rising edge, and whose gate follows `out` on a falling edge, sits in accumulation with about 1.16 pF of gate capacitance (72 by 6 um). Its current as `out` moves comes out of the monitor's share. The P pair's off device (0.39 pF) takes 0.7 to 0.8 uA from the P pair in the same way. Together they add about 11% to the current of both pairs.
- Where one pair works alone, the tails and the fold sinks carry about 6% less than at rest, because `nb` falls by 8 mV and `pb` rises by 7 mV. The drains of the P tails come within 0.2 V of vdd and put the tails in triode, and their gate-drain capacitance couples the moving drains into `pb`, which the beta multiplier passes on to `nb`. Near 80% of the step the off side of the pair also conducts a little again.

## Fix
`InputStage.steering` in `model/nanrail.py` takes the `inp` and `inn` gates apart, each pair device and monitor device at its own gate. It returns the difference of each pair's two sides, the P monitor current, the P side's common-source voltages, and the share of a cut in the P monitor's current that the N pair makes up (1 while the N tail is saturated, 0 once the N pair is off). `slew_rate` reads

    SR = (I_N + k min(C_m SR, I_PM) + I_P - min(C_p SR, I_P)) / C_miller

with C_m and C_p the gate capacitances of the P monitor's and the P pair's off devices at their own gate-source voltage and k the N pair's share. `edge_slew` adds up the time across the 20 to 80% window over 60 output levels. The gate capacitances come from the `model` bench's own block run, off copies of both P geometries with their gates -0.9 to 1.5 V above source and well. The bench runs the `slew` deck itself, prints both slews of the model and of the transistors, and prints `slew_error_pct`, the error of the model's slower edge against the transistors' slower edge (row `slew_model`, at most 10%). The model leaves out the droop of the bias lines.

The steps were compared with plain Python on the block runs of `signoff sim signoff/nanrail.toml model`. Figures are rising and falling slews in V/us.

| Model | tt | ss | ff |
|---|---|---|---|
| pairs at balance at mid-supply, before | 2.80 | 1.80 | 5.59 |
| steered, whole pair currents | 3.36, 3.13 | 2.29, 2.07 | 6.45, 6.24 |
| steered, differences of the two sides | 3.35, 3.12 | 2.28, 2.07 | 6.31, 6.16 |
| and the currents of the off P devices | 3.66, 3.41 | 2.46, 2.23 | 6.98, 6.79 |
| and the N pair's share, committed | 3.66, 3.34 | 2.46, 2.19 | 6.95, 6.59 |
| transistors | 3.38, 3.44 | 2.28, 2.21 | 6.42, 6.81 |

Without the share the model handed the monitor's loss to an N pair that was already off on the falling edge. The steered model without the off devices came within 9% only because the two left-out effects nearly cancel. The committed model reads the rising edge 8% fast at every corner, the droop that it leaves out, and the falling edge within 3%. `signoff sim signoff/nanrail.toml model -j 2` reads `slew_error_pct` 1.05%, 0.76% and 2.56% at tt, ss and ff.

The model's wake time used the balanced slew as well. A first try took the new slew across the whole step from 0 V to vdd/2 and read 1.86 us at ss against 1.52 us before, because the difference of the pair sides vanishes as `out` reaches the input. It now takes the 20 to 80% slew of that step, and reads 1.12, 1.50 and 0.76 us at tt, ss and ff.
