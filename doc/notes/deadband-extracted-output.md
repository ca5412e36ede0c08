# Dead band with the output stage extracted

## Symptom
With the output stage simulated from its extraction, `signoff sim signoff/nanrail.toml deadband --corner tt` read 0.520 uV against the 0.5 uV of the row `trim_deadband`, where the same bench with the output stage's schematic read 0.318 uV. The largest charge, at the low point going down from the far rail, rose from 0.025 pC to 0.041 pC, and the flip took 24.8 us in place of 15.6 us.

## Cause
A decision from the far rail moves `out` from the clamp's edge to the `cmp` trip, and `out` couples back into the driver gates and, through the open trim-mode switches, into the Miller plates. The extraction adds to both paths. Each driver finger's gate lies 0.06 um from the local interconnect of its drain strip, and Magic extracts 1.6 fF along each 30 um drain edge, 27.1 fF from `out` to `pdrv` and 18.1 fF from `out` to `ndrv` in all, beside the models' own overlap capacitance. The bottom plates carry 28 fF (`cp`) and 22 fF (`cn`) to `vss`, about 10 fF each to `out`, and `cp` 10 fF to `vdd`. The deck of the run, simulated by hand with parts of the extraction taken out, gave:

| Extracted output stage | Flip time, low point down | Dead band |
|---|---|---|
| whole | 24.8 us | 0.520 uV |
| without the `out` to `pdrv` and `ndrv` coupling | 19.3 us | 0.387 uV |
| without every capacitance on `cp` and `cn` | 22.8 us | 0.455 uV |
| schematic | 15.6 us | 0.318 uV |

Neither part is a slip of the drawing. The drain-edge coupling comes with every finger of these drivers, however they are placed, and the plate capacitance with the two 34.3 um plates.

## Fix
Narrowing the clamp's window would cut the charge, but the clamps would then pass far more than their 7 and 38 pA at balance and move the balance that the search finds (note: trim decisions from the far rail). The trim logic now gives a bit 11 cycles of the clock in place of 10, so at 8 kHz a bit is 1.375 ms with 1.125 ms of settling after the synchroniser's two cycles, and the sequence grows by 16 cycles. With every leaf drawn, `signoff sim signoff/nanrail.toml deadband --corner tt` read 0.463 uV against 0.5, from a charge of 0.041 pC.
