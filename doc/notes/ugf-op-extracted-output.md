# UGF sweep point lost at ss with the output stage extracted

## Symptom
With the output stage's layout key in `signoff/nanrail.toml`, `signoff sim signoff/nanrail.toml ugf --corner ss` ended with the rows `ugf_mid_slow`, `ugf_flat` and `ugf_mid_slow_stretch` not measured: the measure `ugfk` found no 0 dB crossing at a common mode of 0.393 V, which voided the run. The same bench with the output stage's schematic measured every point.

## Cause
The operating point of that sweep point failed dynamic gmin stepping, true gmin stepping and source stepping, and ngspice fell back on a transient op. Run by hand from the run's deck, that op left `out` at 0 V, both driver gates near 2.93 V and the servo node at 0.74 V, which is no DC solution of the servo, whose 1 Gohm and 1 F hold their charge through a transient op. The points at 0.344 V and 0.443 V converged by gmin stepping to `out` at 1.500 V. The extracted leaf differs from the schematic only in junction areas, dummies and wiring capacitance, none of which moves the DC solution, but gmin stepping on the closed loop is sensitive to such changes (Tool and kit notes, "Why the macro's operating points are slow").

## Fix
`benches/ugf.sp` sets `.option rshunt=1e12`, a 1e12 ohm shunt from every node to ground, which let dynamic gmin stepping finish at that point. With it no point of the sweep at tt, ss or ff falls back on a transient op, and the points that had converged without it read the same to five digits (2.01814 MHz at 0 V, 2.00308 MHz at 0.443 V, at ss). With the drawn output stage the mid-supply UGF into 100 pF reads 2.5386, 1.9734 and 3.2105 MHz at tt, ss and ff, against 2.5886, 2.0071 and 3.2810 MHz with its schematic, so the stretch row `ugf_mid_slow_stretch` (2 MHz at ss) is missed by 1.3%. About 1.1% of the 1.7% at ss follows from the 24 to 27 fF that Magic still counts across each capacitor's top plate (note: Miller capacitance raised by the extraction).
