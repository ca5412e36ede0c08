# Model UGF off the transistors by up to 26%

## Symptom
The first `model` bench at tt (`signoff sim signoff/nanrail.toml model --corner tt`, extracted input stage) failed its fit: the N pair's gm/Id fell by 2.01 times from I to 4I with its source at 1 V, beyond the factor of 2 that the plain EKV law allows. With n taken from a weak-inversion point instead, `ugf_error_pct` read 26% at tt, with the model high where the N pair works alone and without the dip of the transistors near 1 V.

## Causes
Each was found by comparing the model's currents and node voltages at each common mode with an operating-point sweep of the schematic input stage at tt (plain ngspice on a copy of a generated deck).

- The kit's devices lose mobility in strong inversion, so gm grows less than the square root of the current and no pure EKV pair of n and Ispec meets gm at both I and 4I. With n from weak inversion the P pair's gm missed by -6% and +6% at the two currents.
- The specific current was held fixed while the body effect lowered n, so the N pair's gm at a high source voltage rose as 1/n instead of about 1/sqrt(n). The slope factor also fell faster with the source voltage in the threshold's body-effect fit than in the device's own fits.
- The N tail in triode carried its current at too low a drain voltage. The node `cmn` sat at 0.09 V in the model against 0.15 V on the transistors, because the weak-inversion slope put Vdsat at 0.17 V where the kit's model gives 0.24 V. The N pair then turned on too early and the hand-over dip was too shallow.
- The drivers' gate-drain overlap (about 0.13 pF) acts as a Miller capacitance beside the two 3 pF capacitors and was left out.
- ngspice's notes on stderr broke a result line in the merged log at 0 C, and the fit then found no points.

## Fix
`model/nanrail.py` now has a mobility factor theta fitted with Ispec to gm at I and 4I, n from weak inversion, Ispec scaled with n, a slope factor with its own surface potential fitted to the fits at 1 V and 2 V, and a drain factor that puts pinch-off at the kit model's Vdsat. The bench adds the drivers' overlap to the compensation and writes its figures to a file of their own. The worst `ugf_error_pct` is now 6.4%, 5.0% and 8.3% at tt, ss and ff (`signoff run signoff/nanrail.toml`).
