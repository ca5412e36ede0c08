# Summing-stage bench with the mirror gate left floating

## Symptom
The first version of `benches/sumfold.sp` held the four fold nodes and both driver gates of the summing stage at the levels of the whole macro as a buffer at mid-supply, with every cascode on its bias line, and compared the currents of the `fta` and `ftb` sources. Without mismatch it worked: the mirror gate `pma` of the stage under test read 1.8699 V against the macro's 1.8700 V at tt. Over 10 mismatch samples at tt (`signoff sim` of a scratch copy of the configuration, schematic) `pma` read anywhere from 0.48 V to 2.80 V against the macro's 1.84 to 1.88 V, and the `fta` source read from -48 uA to +358 uA in place of about 45 uA.

## Cause
In the macro `pma` is a diode node. The fold node `fta` floats, so the top mirror, the cascode `xmpca` and the bottom of the branch settle together. With `fta` and `fba` both held, the mirror branch is two current sources in series, `xmpca` at a fixed source-gate voltage and `xmnca` at a fixed gate-source voltage, and `pma` goes wherever their output resistances meet. A millivolt of threshold mismatch between the two, or between the stage under test and the macro that gave the levels, drives it to a rail. Held fold nodes also turn each cascode's threshold error into a current error, 1.5% of the branch for 1 mV on `xmpca` (150/1, gm/Id of 15 per volt at tt), which the floating fold nodes of the macro never see.

## Fix
The bench now turns every cascode off (`casp` at `vdd`, `casn` at ground) and holds `pma` at the macro's level as well, so each fold source reads one unit group alone at the gate and drain voltages that the macro gives it. The figure is then the mirror's own matching: 0.008% at tt without mismatch and 0.006 to 0.41% over the 10 samples at tt, on the extracted layout.
