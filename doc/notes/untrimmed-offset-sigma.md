# Untrimmed offset above its budget

## Symptom
The first `trim` run at tt over 30 samples (schematic) gave an untrimmed offset sigma of 2.69 mV, with a mean plus three sigma of 8.56 mV, against a budget of 2.0 mV. Every sample still trimmed to 0.29 mV or better, but three sigma reached past the +7.75 mV end of the trim range.

## Cause
The folded stage multiplies its own mismatch by gm,fold / gm,in, about 3 here. A hand sum of the terms put the pairs at 0.7 mV, the bottom fold sinks (900 um2 a side) at 1.3 mV and the top mirror (590 um2 a side, 0.5 V overdrive) at 2.1 mV, so the top mirror was short of the 1300 um2 that the budget asks of the PMOS folding devices.

## Fix
The mirror units were grown from w=21 l=7 to w=33 l=11, the same W/L and overdrive with 1450 um2 a side. The same 30 samples then gave a sigma of 2.01 mV and a worst trimmed offset of 0.25 mV. The larger mirror gate moved the worst phase margin from 70 to 64 degrees (ff, 100 pF, common mode at ground) and the ss unity-gain frequency from 1.27 to 1.24 MHz.
