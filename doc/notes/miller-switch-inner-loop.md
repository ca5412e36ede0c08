# Gain margin with 3 mA into 10 pF

## Symptom
The new `gain_margin` row of the `loop` bench read 9.9 dB at ss into 10 pF while the buffer sank 3 mA, with the gain peaking near 106 MHz. The same point on the landed circuit before the UGF change read 2.2 dB. With 200 points a decade in place of 40 the new circuit read 7.9 dB, because the peak is sharp enough to fall between the coarser points. The `loop` bench now samples 150 points a decade from 100 kHz.

## Cause
Each Miller capacitor closes an inner loop: out, the trim-mode switch, the capacitor, the cascode source, the cascode, the driver gate and the driver back to out. While the capacitor's path stays capacitive, that loop has one integrator and the cascode's pole, and it is well damped. Above the corner of the switch resistance and the capacitor (about 60 MHz at ss with 1.2 kohm and 2.2 pF) the path turns resistive and the loop has two integrators. A driver carrying 3 mA raises gm,out about tenfold, which pushes the inner crossover past that corner and lets the loop ring.

## Attempts
A 3 kohm `res_high_po` resistor in series with each capacitor, as a nulling resistor, raised the failing point to 13.7 dB but dropped others: 0.6 dB at ss sourcing 3 mA into 10 pF and -3.8 dB at ff sinking 3 mA. It makes the path resistive from a lower frequency, which is the cause, so it was removed.

## Fix
The trim-mode switches were made three times wider (60/0.5 P with 30/0.5 N, about 400 ohm at ss), which moves the corner to about 180 MHz. The failing point then read 20.0 dB and the whole `loop` bench at ss and ff read at least 12.8 dB of gain margin on every load and current, with the phase margins unchanged to within 1 deg. The wider switches add about 30 fF of overlap across the open switch in trim mode.
