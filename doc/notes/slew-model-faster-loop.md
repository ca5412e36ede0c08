# Model slew with the faster loop

## Symptom
In the whole sign-off of the faster loop (`signoff run signoff/nanrail.toml`, the run named in the README), the row `slew_model` read 14.0% at ff against its limit of 10%, after 2.6% on the circuit before the faster loop. The `slew` bench and the model's slew, in V/us:

| Corner | Rising, transistors | Rising, model | Falling, transistors | Falling, model | Row, slower edge |
|---|---|---|---|---|---|
| tt | 5.66 | 6.56 | 5.92 | 5.89 | 4.1% |
| ss | 3.83 | 4.35 | 3.92 | 3.83 | 0.03% |
| ff | 11.12 | 12.50 | 10.16 | 11.59 | 14.0% |

The model reads the rising edge 12 to 16% fast at every corner, where it read about 8% fast before, and at ff the falling edge 14% fast as well.

## Cause
Not yet found. The slew rose about 2.6 times with the faster loop (tails 1.25 times, Miller capacitors from 2 x 4.4 pF to 2 x 2.2 pF), so any current that follows the slew, such as the charge of a node that moves with the common mode, now takes a larger share of the pair currents than the model's gate terms hold. The pairs' common-source nodes are such nodes; this has not been measured.

## Status
No attempt yet. The row stays in `signoff/pending` with its figure. The next step is the slewing currents of the note on the model's slew from the pairs at balance, measured again on this circuit at ff.
