# Trim decisions from the far rail

## Symptom
The `deadband` bench, run on the circuit before the trim-mode clamp (`signoff sim signoff/nanrail.toml deadband --corner tt`), read a charge of 0.96 pC for a decision from the far rail: at the low point, with `out` held at `vdd` for 1 ms and the residual then stepped to -20 uV, `cmp` fell 0.61 ms later. Over the 8 ms of settling that the 10 ms bit leaves, that is a dead band of 1.53 uV, against the 0.5 uV of the row `trim_deadband`. Inside the dead band a trial is decided by the trial before it, which an operating-point search cannot see.

## Cause
With the compensation out in trim mode, `out` at a rail pulls both driver gates to the far end of their range: at `out` = `vdd` the waveform shows `pdrv` and `ndrv` near 0.5 V, against 2.09 V and 1.0 V at balance. The residual's current, about 80 pA for each uV, must bring them back 1.6 V before `out` leaves the rail, and `out` then crosses through the drivers' gate-drain capacitance, which feeds back into the gates.

An earlier form of the bench set the residual against a balance interpolated from two operating points 60 uV apart. With `out` held at `vdd`/2 the held current is milliamperes and far from linear, so the balance was tens of uV off and a 20 uV step at the low point left `out` at 88 mV for 30 ms. The balance is now found by secant steps until the held current is under 0.01 uA.

## Attempts
Each figure is from `signoff sim signoff/nanrail.toml deadband --corner tt`, schematic of the output stage, with a residual of 20 uV. The dead band is given at the 8 ms of settling of the 10 ms bit.

| Clamp | Out range | Worst flip time | Charge | Dead band | Balance moved |
|---|---|---|---|---|---|
| none | rails | 0.61 ms (low point, down) | 0.96 pC | 1.53 uV | |
| `out` into the near gates (PMOS to `pdrv`, NMOS to `ndrv`), `kgn` from a PMOS diode of W/L 0.08 | about 0.7 to 2.5 V | 0.059 ms | 0.094 pC | 0.15 uV | 3.5 uV, the NMOS passed 0.28 nA at balance |
| the same, `kgn` diode of W/L 0.05 | about 0.6 to 2.5 V | 0.078 ms | 0.124 pC | 0.19 uV | 0.03 uV |
| `out` into the far gates (PMOS to `ndrv`, NMOS to `pdrv`), gates from diodes on the rails | about 1.3 to 1.9 V | 0.016 ms | 0.025 pC | 0.039 uV | 0.2 uV |
| the same, gates from replica diodes on taps at 0.6 and 0.4 of `vdd` | 1.34 to 1.97 V | 0.016 ms | 0.025 pC | 0.040 uV | clamps pass 7 and 38 pA at balance |

With the clamps on the near gates, each clamp's conducting terminal at balance is the gate, not `out`, so its edge must keep 0.35 V from the gate's balance voltage (2.12 V and 0.97 V), and the window on `out` stays wide. Crossed to the far gates, each clamp has `out` itself for its source at balance, so the window closes to 0.25 to 0.35 V either side of `vdd`/2, and the feedback keeps its sign: `out` above the window raises `ndrv`, and `out` below it lowers `pdrv`.

With gates taken from a diode on each rail, the window did not follow `vdd`/2. Its upper edge stayed near 1.9 V at every supply and its lower edge moved with `vdd`, so the bench failed at crossings away from 3.3 V, 27 C (`signoff sim benches/crossings.toml deadband`): at ff, 110 C, 3.0 V the upper edge fell below the `cmp` trip and `cmp` never rose, at ff, 110 C, 3.6 V the held balance was not found, and at the ff trim crossing (3.3 V, 27 C, low R and C) a supply of 3.45 V left a decision undone. Gates from replicas of the clamps on a divider's taps hold the edges at 0.4 and 0.6 of `vdd`, and the bench then read 0.19 to 0.46 uV at the 1 ms of settling over every crossing at 3.0, 3.3 and 3.6 V (`signoff sim benches/crossings.toml deadband --at vdd=3.0,3.3,3.6`).

The divider was first switched at both ends. Outside trim mode its string then floated, tied to nothing but off devices, and in the `.ci/run` of revision dcce2f9 one operating point of the `ugf` bench at ss failed gmin and source stepping, fell back to a transient operating point and left no UGF, so the rows `ugf_mid_slow`, `ugf_flat` and `model_ugf` read nothing at ss. The string's foot is now tied to `vss` and only its top is switched, so outside trim mode it sits at `vss`, and the same bench at ss converged on every point (`signoff sim signoff/nanrail.toml ugf --corner ss`).

## Fix
The output stage has the crossed clamp. Its gates `kgp` and `kgn` come from replicas of the clamps, four times as wide, whose sources sit on taps at 0.6 and 0.4 of `vdd` of a 470 kohm divider switched at its top and which carry 0.2 and 0.3 uA from the bias lines in trim mode. At balance at tt the clamps pass 7 and 38 pA, which the operating-point search sees in the same way. When `tm` is low the divider is open at `vdd` and the gates are held at the rails, so the clamp passes nothing and adds a few fF to `out` and the gates.

The charge of 0.025 pC leaves about 0.31 uV of dead band at 1 ms of settling, so the tester clock is now 8 kHz and a bit 1.25 ms (ten cycles), and the sequence of three searches ends about 21.5 ms after the release of `pd`.
