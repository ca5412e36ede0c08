# Trimmed offset against temperature

## Concern
The DAC reference is a fixed fraction of the beta-multiplier current, so its step referred to the input goes as I/gm, about 1/(K'R). By hand the step grows by about 30% from 27 C to 110 C and shrinks by about 11% at 0 C. The offset that it cancels is mostly threshold mismatch and barely moves, so a part trimmed at 27 C drifts by a fraction of its correction.

## Measurement
`make trimdrift` runs the bench `trimdrift` of `benches/crossings.toml` (`signoff sim benches/crossings.toml trimdrift --corner tt`) on the 30 fixed-seed samples at tt, 3.3 V, with the extracted input stage and the other blocks from their schematics. Each sample is trimmed at 27 C by the operating-point search, and the buffer offset at the found code is then measured again at 0 C and at 110 C in the same ngspice run. The temperature is set after the `reset` that each operating point needs, because `reset` restores the deck's own temperature. A first run set it before the reset and read the same offset at every temperature.

The three samples of largest untrimmed offset, from the run on the circuit with indirect compensation (the samples' mismatch draws differ from earlier runs, because the device count changed):

| Sample | Untrimmed | Code | Offset at 0 C | Offset at 27 C | Offset at 110 C | Move to 0 C | Move to 110 C |
|---|---|---|---|---|---|---|---|
| 18 | +3.291 mV | -12 | +0.292 mV | +0.070 mV | -0.610 mV | 0.222 mV | 0.681 mV |
| 30 | +3.079 mV | -11 | +0.072 mV | -0.082 mV | -0.589 mV | 0.154 mV | 0.507 mV |
| 6 | -3.076 mV | +12 | -0.121 mV | +0.088 mV | +0.845 mV | 0.209 mV | 0.757 mV |

Over all 30 samples the largest move is 0.757 mV at 110 C (sample 6) and 0.222 mV at 0 C, and the stretch row `trim_drift_transistors` prints the larger of the two for each sample. The move has the sign of the correction and grows with it, about 23% of the correction at 110 C and 7% at 0 C, which agrees with the hand estimate in sign and roughly in size. A part trimmed at 27 C with the whole 8 mV of correction would move by about 2 mV at 110 C.

## Model
The `model` bench gives the step as one DAC unit of the reference current over the input gm at mid-supply, each from its own block runs at tt: 230.0 uV at 0 C, 250.0 uV at 27 C and 316.6 uV at 110 C (`signoff run signoff/nanrail.toml`). At the codes of the three samples the model moves the trimmed offset by 0.24 mV (codes +12 and -12) and 0.22 mV (code -11) at 0 C, and by 0.80 mV and 0.73 mV at 110 C, against 0.15 to 0.22 mV and 0.51 to 0.76 mV on the transistors. The model leaves out the temperature drift of the untrimmed offset itself, which is why it reads a little high. Its figure for a part trimmed with the full 8 mV of correction, the row `trim_drift_model`, is 2.13 mV, over the stretch goal of 1 mV. Only a DAC reference that follows the input gm over temperature would bring it under, which is a circuit change of its own.
