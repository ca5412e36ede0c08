# Trim residual on one side of zero

## Symptom
The `trim` bench at tt over 30 samples (schematic, before the half unit) left every trimmed offset between 0 and one step below zero, and the worst sample read 0.249 mV (sample 26), a whole step of the DAC.

## Cause
The search keeps a bit while `cmp` is low, so it ends on the largest code whose offset in trim mode still lies below zero. Trim mode and the buffer then see the same DAC current, so the residual in the buffer lies anywhere between zero and one step below it.

## Fix
`cells/gen_trimdac.py` adds half a DAC unit (two units in series) on the fixed side `ib`, switched in by `tmh` in trim mode only. Every decision then moves by half a step, and the buffer, where the half unit is out, is left within half a step of zero on either side. The top passes `tmh` to the DAC.

## Figures
| Run | Circuit | Worst of 30 | Residuals |
|---|---|---|---|
| `signoff sim signoff/nanrail.toml trim --corner tt` | schematic, before the half unit | 0.249 mV (sample 26) | 0 to -0.25 mV |
| same | schematic, with the half unit | 0.178 mV (sample 3) | -0.178 to +0.115 mV |
| `signoff run signoff/nanrail.toml` | extracted input stage, replica cascode bias | 0.139 mV (sample 10) | -0.139 to +0.089 mV |
| same | indirect compensation | 0.225 mV (sample 17) | -0.225 to +0.109 mV |

The step is about 0.25 mV, so most samples lie within half a step. The mismatch draws of each sample change whenever a device is added or removed, so the last run's samples are not the earlier ones. Its sample 17 sits at the sign-bit transition of the DAC, where code 0 read +174 uV and code -1 read -225 uV: a step of 400 uV against 260 uV elsewhere, from the mismatch between the 32 units of the sign bit and the 31 units below it. No half unit can centre a residual across a step that wide, and the sample still meets the limit of 0.5 mV.
