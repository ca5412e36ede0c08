# Model slew with the faster loop

## Symptom
In the whole sign-off of the faster loop (`signoff run signoff/nanrail.toml` of revision 95406a6), the row `slew_model` read 14.0% at ff against its limit of 10%, after 2.6% on the circuit before the faster loop. The `slew` bench and the model's slew, in V/us:

| Corner | Rising, transistors | Rising, model | Falling, transistors | Falling, model | Row, slower edge |
|---|---|---|---|---|---|
| tt | 5.66 | 6.56 | 5.92 | 5.89 | 4.1% |
| ss | 3.83 | 4.35 | 3.92 | 3.83 | 0.03% |
| ff | 11.12 | 12.50 | 10.16 | 11.59 | 14.0% |

## Currents while slewing
The generated `slew` deck at ff was copied out of `build/signoff/` and run by hand in ngspice with a 0 V source in series with each Miller capacitor and with each fold-node port of the input stage, once with the extracted input stage and once with its schematic, so that the pair, monitor and tail devices keep their names. The schematic reads 10.84 V/us rising and 11.04 V/us falling at ff, and 5.73 and 6.16 V/us at tt. The model's slew at each output level was set beside the currents at the same level, with the devices that the `model` bench fitted at that corner.

- Both pairs working (rising edge from 1.0 to 1.8 V at ff): the model reads 12.4 to 10.7 V/us and the transistors 10.6 to 11.2 V/us. The model's pair currents (50 uA, of which 18 uA is the P monitor's off-device current that the N pair makes up) are within 8% of those of the transistors (46 uA), and the Miller capacitors carry 2 to 3 uA less than the pairs pass.
- One pair alone (rising edge above 2.0 V): the model reads 14 to 16 V/us at ff and 7 to 9.5 V/us at tt, the transistors 10.7 to 13.1 and 5.4 to 7.9 V/us. The N tail does not hold its current while `out` rises. It falls from 81.9 to 66.7 uA over the edge at ff and from 44.9 to 37.1 uA at tt, because `nb` sags by up to 37 mV (22 mV at tt). The drains of the P tails climb to within 0.2 V of vdd and into triode, their gate capacitance pulls `pb` up by up to 39 mV, and the beta multiplier passes that on to `nb`.
- The start of each edge (falling edge at ff): the input step turns the P monitor on hard, and the charge of its common source `smp`, which falls from vdd to about 1.5 V, goes into the N pair's common source `cmn` and lifts it to 1.99 V. The N pair then conducts nothing until its tail has drained that charge, so `out` moves at 5 to 6 V/us for about 40 ns, from 2.78 to 2.58 V. The rising edge does the same on the P side with less charge.

The first two effects hold at every corner and make the model's rising edge 12 to 16% fast. The third decides the row at ff. The charge that the edge loses at its start (the model's current less the Miller current, over the first 100 ns of the window and before it) is much the same on the falling edge at tt and ff, 1.5 pC and 2.3 pC, but at tt the window opens 138 ns after the step and almost all of it falls before the window, while at ff the window opens 55 ns after the step and 1.8 pC falls inside it. A model of slew against output level alone cannot say where that charge falls, because that is set by the first move of `out` with the step, which rings with a period of about 35 ns.

## Attempts
1. Bias lines held by 3 pF on `nb` (to vss) and on `pb` (to vdd), in the hand-run deck at ff with the extracted input stage. The N tail's sag halves (schematic: 80.6 to 74.3 uA over the rising edge), but the kick on `nb` at the start of the falling edge, which had sped that edge, goes too. The transistors read 11.29 V/us rising and 9.91 V/us falling, and the row 16.9%. Not committed.
2. The well capacitances that the extraction finds on the P common sources (267 fF from `smp` and 143 fF from `cmp` to vss), added to the gate curves of the off P devices in the model, which leave them out. The model reads 12.96 and 11.71 V/us at ff (row 15.3%) and 6.76 and 5.98 V/us at tt. Not committed, because it moves the model away from the transistors.
3. A start-of-edge charge, drained before the edge moves at the model's rate, placed at the start of the window (the charges from the waveforms above, worked in plain Python on the model bench's block runs). At ff 2.3 pC over the model's 49.5 uA adds 47 ns to a falling window of 166 ns, and at tt 1.5 pC over 27.1 uA adds 56 ns to 295 ns. The falling edge reads 9.0 V/us at ff and 5.0 V/us at tt, and the row 11.3% and 12.4%, now with the model slow. Only the share of the charge that falls inside the window would serve, and that is what the model cannot tell. Not committed.

## Status
Out of reach for the model as it stands, a slew against output level. The row stays in `signoff/pending` with the committed model. Meeting it needs either a model that follows the start of the step in time (the first move of `out` and the drain of the far common source) or a circuit whose P monitor dumps less charge at the step. The transistors' slew in that run was 3.83 V/us at ss against the 2 V/us of the row `slew`.

## With every leaf drawn
With the output stage, the bias, the trim reference, the input switches and the control block also simulated from their extractions, `signoff run signoff/nanrail.toml` of revision 3645e8e read 12.2% at ff (2.9% and 4.1% at the other corners). The drawn output stage adds coupling from `out` to the driver gates and capacitance on the Miller plates, which the model, sized from the schematic's capacitors, leaves out. No change was made to the model for it.
