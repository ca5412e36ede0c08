# UGF sweep points without an operating point

## Symptom
With both the input switches and the control block simulated from their extractions, the `ugf` bench of `signoff/nanrail.toml` gave no value at one common-mode point at tt (0.2 V) and at three at ss (0.098, 0.295 and 0.49 V), so the rows `ugf_mid_slow`, `ugf_flat` and `ugf_mid_slow_stretch` were not measured (`signoff sim signoff/nanrail.toml ugf --corner tt -j 1`, and `--corner ss,ff -j 2`). At ff every point was measured. At each failing point the run log shows dynamic gmin stepping, true gmin stepping and source stepping failing, after which ngspice's transient operating point finished without error, and the ac sweep that followed never crossed 0 dB.

## Cause
The transient operating point cannot hold the bench's DC servo (`benches/servo.inc`, 1 Gohm into 1 F), whose capacitor stays near 0 V, so the loop is left open and `out` sits at the rail. A hand deck of the tt point gives `out` at 0.3 uV with both drivers' gates near 3.28 V, against `out` at 1.650 V at 0.25 V common mode. The extractions add no element that acts at DC, apart from their devices' junction areas and the control block's four shorted dummies, so the failure is the closed loop's known difficulty in converging, moved onto these points by the larger matrix. With the base configuration, with the input switches alone and with the control block alone extracted, every point at tt and at ss converged, and the figures were 2.588 MHz and 10.52% at tt, 2.007 MHz and 7.56% at ss. A hand deck of the tt point did not converge with `noopiter` removed, nor with `gminsteps=0`.

## Status
Not fixed. The layout keys of both leaves stay in `signoff/nanrail.toml`. Until the sweep finds its operating points by another route (for example a retry at a slightly different common mode, or a servo that the transient operating point can settle), the macro's `ugf` rows fail at tt and ss.
