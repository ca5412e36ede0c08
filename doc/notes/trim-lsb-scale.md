# Trim step larger than 0.25 mV

## Symptom
The first `trim` run at tt over 30 samples (schematic) trimmed every sample to 0.335 mV or better, but the code spread and the per-code residuals showed a step of about 0.31 mV instead of 0.25 mV. The range then reached past -8 and +7.75 mV while the resolution was coarser than the specification asks.

## Cause
The DAC reference in the bias block was sized for 0.6 uA (32 units of 19 nA) from an input transconductance of 76 uS, which was taken from an input-stage run with ideal 12 uA tails. With the beta multiplier feeding the tails, the `gm` bench reads 64 uS at mid-supply, so 19 nA is 0.30 mV at the input.

## Fix
The reference PMOS was narrowed from 1 um to 0.82 um, which gives 0.51 uA, 32 units of 16 nA, and 0.25 mV at 64 uS. The `trim` run at tt then gave a worst trimmed offset of 0.29 mV.
