# Miller capacitance raised by the extraction

## Symptom
With the drawn output stage in the macro, `signoff sim signoff/nanrail.toml loop --corner tt` read a unity-gain frequency of 2.463 MHz into 100 pF at mid-supply, against 2.588 MHz with the output stage's schematic, every phase margin 0.8 to 1.0 deg higher and the gain margins up to 0.56 dB higher.

## Cause
The extracted leaf held 102.9 fF from `cp` to `ftb` and 102.8 fF from `cn` to `fbb`, in parallel with the two 34.3 um MIM devices, which add 4.4% to each 2.35 pF. The generator covers the whole top plate with metal4 and via3, and Magic's extraction counts metal4 over metal3 at 84 aF/um2 across the capacitor, because the MIM layer lies on a plane of its own that the overlap rule does not see between them. In the device the top plate lies between the two metals and shields them, and its own capacitance is already in the MIM model.

## Fix
Each capacitor is generated with `ccov 20`, so its via3 and metal4 cover a central strip of a fifth of the top plate, and the top-plate wires land on that strip. The false coupling fell to 26.8 fF and 24.4 fF, and the `loop` bench at tt read 2.538 MHz into 100 pF at mid-supply, a phase margin of 67.38 deg and a gain margin of 16.26 dB, against 2.588 MHz, 67.25 deg and 16.32 dB on the schematic. The trim DAC's kick capacitor is generated with full cover, and its extraction holds 30.7 fF of the same coupling from `kick` to `iref` beside its 17 um MIM device.
