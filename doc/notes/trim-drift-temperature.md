# Trimmed offset against temperature

## Concern
The DAC reference is a fixed fraction of the beta-multiplier current, so its step referred to the input goes as I/gm, about 1/(K'R). By hand the step grows by about 30% from 27 C to 110 C and shrinks by about 11% at 0 C. The offset that it cancels is mostly threshold mismatch and barely moves, so a part trimmed at 27 C drifts by a fraction of its correction.

## Measurement
`make trimdrift` runs the bench `trimdrift` of `benches/crossings.toml` (`signoff sim benches/crossings.toml trimdrift --corner tt`) on the 30 fixed-seed samples at tt, 3.3 V, with the extracted input stage and the other blocks from their schematics. Each sample is trimmed at 27 C by the operating-point search, and the buffer offset at the found code is then measured again at 0 C and at 110 C in the same ngspice run. The temperature is set after the `reset` that each operating point needs, because `reset` restores the deck's own temperature. A first run set it before the reset and read the same offset at every temperature.

The three samples of largest untrimmed offset:

| Sample | Untrimmed | Code | Offset at 0 C | Offset at 27 C | Offset at 110 C | Largest move from 27 C |
|---|---|---|---|---|---|---|
| 6 | -3.294 mV | +12 | -0.332 mV | -0.120 mV | +0.646 mV | 0.766 mV |
| 18 | +3.153 mV | -11 | +0.262 mV | +0.066 mV | -0.538 mV | 0.604 mV |
| 30 | +2.875 mV | -10 | +0.145 mV | +0.015 mV | -0.415 mV | 0.430 mV |

Over all 30 samples the largest move is 0.766 mV (sample 6), and the stretch row `trim_drift_transistors` prints it. The move has the sign of the correction and grows with it, about 25% of the correction at 110 C and 7% at 0 C, which agrees with the hand estimate in sign and roughly in size. A part trimmed at 27 C with the whole 8 mV of correction would move by about 2 mV at 110 C. These figures are the transistor reference for the model's drift.
