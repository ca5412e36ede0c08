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

## At the crossings
At the crossing of ss transistors with low R and C at 3.0 V and 0 C (`ss_low_rc` of `make crossings`), the high gate passed 4.83% of its reference at mid-supply, over the row's 1%, and 2.50 to 6.12% over 10 mismatch samples (`signoff sim benches/crossings.toml railgate --corner ss_low_rc -j 1`, input stage extracted, 1.5 minutes). That moves the mid-supply offset by up to 0.19 mV at a full high code. The low resistors raise the bias current by about 64% and the trim reference's by about 36% against ss with high R and C (P tail 4I 48.9 against 29.7 uA, sense tail 2.16 against 1.59 uA), so the P side and its sense pair leave their plateau nearer mid-supply. In a common-mode sweep of the whole macro at `ss_low_rc` (hand deck of the `railgate` run), the P sense pair carried 88% of its tail at 1.5 V on the extracted input stage, and 85% on its schematic, against the 1/1.1 at which the gate shut. The other crossings read at most 0.41% (`ff_hot_lv`, where the rail DAC's units conduct a little with the gate's line near ground).

The sense pairs are drawn, so the gate's threshold was moved in the trim reference instead, which is not drawn. The copy of the P sense current was raised from 1 to 1.05 of the five drain units (w 1.33 to 1.4), which makes it 1.15 times the reference, so the gate shuts while the sense pair carries more than 87% of its tail. This also opens the gate later at tt: its open fraction in the upper hand-over falls by about 0.05 times the sense fraction, which by hand moves the offset of sample 4 (high code +5, sense fraction about 0.6 at 2.03 V) by about 0.04 mV there. Hand op sweeps at `ss_low_rc` on the extracted input stage read 0.018%, 0 and 0 at mid-supply for a copy of w 1.4, 1.43 and 1.47, and the smallest was taken.

| Run (`signoff sim`, input stage extracted) | Copy 1.1 times | Copy 1.15 times |
|---|---|---|
| `rail_gate_closed` at tt, ss, ff | 0.0019, 0.010, 0.41% | 0.00002, 0.0000007, 0.17% |
| `rail_gate_closed` at `ss_low_rc`, `ss_cold_hv`, `ff_hot_lv`, `ff_high_rc` | 4.83, 0.0000003, 0.41, 0.36% | 0.018, 0.0000003, 0.17, 0.15% |
| `rail_gate_closed_mismatch`, 10 samples at tt | 0.0092% | 0.00003% |
| The same 10 samples at `ss_low_rc` | 6.12% | 0.45% |
| `rail_gate_open` at tt, ss, ff and the four crossings, worst | 99.97% | 99.97% |
| `rail_gate_open_mismatch`, 10 samples at tt | 99.999% | 99.999% |
| `offset_span`, 30 samples at tt | 0.66 mV (README run) | 0.712 mV (sample 4, 2.03 V) |

The runs were `signoff sim signoff/nanrail.toml railgate -j 1` (2.1 minutes), `signoff sim benches/crossings.toml railgate --corner ss_low_rc,ss_cold_hv,ff_hot_lv,ff_high_rc -j 2` (2.8 minutes) and `signoff sim signoff/nanrail.toml trim --corner tt -j 2 --out build/signoff/wake_trim_hc140` (19.5 minutes). The copy of 1.1 times was not rerun in the `trim` bench on this revision, so its span is that of the whole run of revision 008d858. The other rows of that `trim` run were met: `offset_trimmed` 0.170 mV, `offset_trimmed_high` 0.275 mV, `offset_trimmed_low` 0.165 mV and `trim_drift_transistors` 0.267 mV. The margin of the sense fraction at `ss_low_rc` is small (88% against 87%), and the mismatch samples there stay under the row's 1%.
