# High rail gate open at mid-supply at the slow corner

## Symptom
With the P sense pair drawn as a twentieth of the P monitor (3.6/6 a side), the high gate passed up to 2.5% of its reference at mid-supply at ss, 3.0 V, 0 C over 10 mismatch samples, five of them over the 1% of the row `rail_gate_closed` (`signoff sim signoff/nanrail.toml railgate --schematic --corner ss`). At tt and ff it stayed under 0.5%.

## Cause
At 3.0 V the P side of the input stage leaves its plateau close to mid-supply: in a common-mode sweep of the input stage alone at ss, 0 C, the P monitor current at 1.5 V is already down to 83% of its plateau, and its 50% point is near 1.65 V. A sense pair that follows the monitor exactly is then below the 1/1.1 of its tail at which the gate shuts. No fixed shift of the sense pair's edge suits every supply, because the edge moves with vdd while mid-supply moves with vdd/2. A sense edge late enough to keep the gate shut at ss leaves the gate opening late in the upper hand-over at tt, where the row `offset_span` looks.

## Attempts
Each figure in the table is from the schematic, at tt with 4 mismatch samples for the span (sample 4 has the largest pair offset difference of the four, +1.54 mV at the high point before its trim) and at ss with 10 samples for the gate (`signoff sim signoff/nanrail.toml railgate --schematic --corner ss`).

| Sense pair and tail | Worst high gate at ss, mid-supply | Span, sample 4 |
|---|---|---|
| 3.6/6, tail units 0.84/16 | 20% (input stage alone) | not run |
| 3.6/6, tail units 2/16 | 2.53% | 0.53 mV |
| 7.2/3, tail units 2/16 | 0.0013% | 1.09 mV |
| 5.4/4, tail units 2/16 | 0.0039% | 0.91 mV |
| 4.32/5, tail units 2/16 | 0.125% | 0.69 mV |
| 3.93/5.5, tail units 2/16 | 0.79% | not run alone |

At 4.32/5 the whole sign-off on the extracted input stage read 1.044 mV for `offset_span` over 30 samples (sample 13, whose pair offsets differ by about 4.9 mV), against 1.0 mV. At 3.93/5.5 the schematic run of the `trim` bench on 30 samples read 0.613 mV, and the high gate at ss 0.79% at worst of 10 samples.

## Fix
The P sense pair keeps the gate area of a twentieth of the monitor (21.6 um2 a side) at 3.93/5.5, so it runs at 1.2 times the monitor's W/L of a twentieth and holds its tail a little past the monitor's edge. The tail units are wide (2/16 P, 1/20 N), so their saturation voltage stays below the monitor tails'. The remaining lag of the high gate in the upper hand-over at tt is what `offset_span` measures.

## Left at a crossing
At the crossing of ss transistors with low R and C at 3.0 V and 0 C (`ss_low_rc` of `make crossings`), the high gate passes 2.73% of its reference at mid-supply, over the row's 1%. The low resistors raise the trim reference's current, and with it the sense pairs' density, so the P sense pair leaves its plateau nearer mid-supply there. The locked corners do not reach this case, and it is left as found, because a later sense edge costs `offset_span` at tt, which already reads 0.89 mV of its 1.0 mV. The gate open there moves the mid-supply offset by its share of the high code's correction, at most about 0.1 mV.

