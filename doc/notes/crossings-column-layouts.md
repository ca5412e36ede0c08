# Crossings missed with the column layouts of the bias and trim reference

## Symptom
`make crossings` with every leaf drawn, the bias and the trim reference in their column layouts, read `model_ugf` at 10.08% and `wake_drift` at 3.28 mV at ss, 0 C, 3.0 V, low R and C, against 10% and 3 mV. Both rows are met at every locked corner (9.4% at ff and 2.83 mV at ss in the `.ci/run` of revision 7378dfb). The same crossing read 9.74% and 2.72 mV when the two leaves were drawn in multi-finger rows.

## Cause
The column layouts leave about 390 fF on the trim reference's unit line `psl` and 310 fF on `nsl`, against 147 and 128 fF in the multi-finger rows, so the DAC references settle more slowly after the wake and `out` still drifts when the wake is timed (note: slower wake with the trim reference extracted). The model's UGF error read 9.74% at that crossing with the multi-finger rows, and why the column layouts move it by 0.34% was not looked into.

## Fix
None here. The multi-finger layouts, which hold both rows at this crossing, wait on the cosim sample that they moved (note: a trim decision inside the sessions' disagreement).
