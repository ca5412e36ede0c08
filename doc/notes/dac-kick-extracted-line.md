# Wake slowed by the drawn DAC's gate line

## Symptom
With the trim DACs simulated from their extraction, the `wake` bench at ss read 4.99 us against the 5 us limit, where the same bench on the schematic DACs read 2.51 us. At code -32 the buffer sat 9.6 mV above its final level from 2 us to 5.5 us after the release, and then moved to it.

## Cause
The extraction adds about 1.36 pF to the mid DAC's gate line `iref`, 1.0 pF of it to ground from the gate straps and buses that run through the 11 by 17 unit array. The line had about 2 pF of unit gates before. The 0.29 pF kick capacitor then lifted the line only about 0.23 V in place of 0.38 V, and the reference current of about 0.65 uA had to charge the rest of the larger line, so the DAC's correction arrived about 2.5 us later.

## Fix
The kick capacitor is now 17 um a side (about 0.6 pF), in the generator and in the layout script. The `wake` bench with the extracted DACs then read 3.77 us at ss, 3.17 us at tt and 2.49 us at ff.
