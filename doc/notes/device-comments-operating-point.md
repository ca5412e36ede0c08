# Device comments against the operating point

## Symptom
Many device comments in `cells/` gave figures that no operating point reaches: 12 uA for the beta-multiplier unit, 15 uA for an input tail unit, 16 nA for a DAC unit, densities such as 1.5 uA/sq and 0.6 uA/sq, "moderate inversion" for a unit in strong inversion, 0.17 V across the bias resistor, and in trim mode clamp gates near 0.7 V and 2.35 V.

## How the comments were checked
Every current, voltage, density and ratio in the device and block comments of the bias, trim reference, input, summing, control and DAC blocks, and in the trim-mode clamp of the output stage, was compared with an operating point of the whole macro on its schematics at tt, 3.3 V, 27 C. The macro is a unity-gain buffer at mid-supply with every code at mid-scale and no load. The device currents come from the `currents` bench:

```
signoff sim signoff/nanrail.toml currents --corner tt --schematic -j 1 --out build/signoff/audit_currents
```

It reads 0.553 mA of supply current. The generated deck, its `header.spice` and `cells.spice` were then copied into a folder of their own with a `.spiceinit` holding `set ngbehavior=hsa` and `set num_threads=1`, and after its `op` the deck printed `id`, `vgs`, `vds`, `vbs`, `vth`, `vdsat`, `gm` and `gds` for every MOSFET. The same deck was also run with other settings:

| Run | Change to the deck | Used for |
|---|---|---|
| normal | none | every tt figure |
| high, low | common mode at 3.0 V and 0.3 V | the N pair alone (6I in the top mirror) and the open rail gates |
| trim mode | `tm` high, 2 uA or 0.2 uA into `inp_i` either way, or `out` held at 1.30 to 1.95 V | clamp gates, clamp edges and leakage at `vdd`/2, `cmp` trip |
| ff and ss | the `currents` decks of those corners | the ff and ss figures that the comments quote |

The rail DAC's wake figure comes from `signoff sim signoff/nanrail.toml wake --corner ss --at vdd=3.0 -j 1 --out build/signoff/audit_wake_ss_drawn`, with the drawn blocks built by `make layout` and extracted. It reads a drift after 5 us of 0.98 and 2.40 mV at the two ends of the codes (1.12 and 1.19 mV in a run on the schematics).

Note that BSIM4 reports a PMOS with its signs reversed, so `vgs`, `vds` and `vth` read positive. The density in uA/sq is Id over W/L. The inversion level is given as gm/Id, because the kit's 5 V NMOS has a hump below threshold that makes an inversion coefficient taken from gm/Id unreliable.

## Main corrections

| Device | Comment before | Operating point at tt, 3.3 V |
|---|---|---|
| bias `xm1` | unit current 12 uA, 1.5 uA/sq, moderate inversion | 8.59 uA, 4.3 uA/sq, Vov 0.28 V, gm/Id 6.5 (strong inversion) |
| bias `xm2a` to `xm2d` | (part of the 1.5 uA/sq) | 2.12 uA each, 1.1 uA/sq, gm/Id 12.1 |
| bias `xr1` | dVgs about 0.17 V at 12 uA | 0.113 V at 8.46 uA, so 13.4 kohm |
| bias `xm3`, `xmf1` | 12 uA at 0.6 uA/sq | 8.59 uA at 1.7 uA/sq |
| bias `xmcp4` | a third of a mirror unit | W/L 1 against 3.75, 4.17 uA/sq against 4.29 uA/sq in a mirror unit with the N pair alone |
| input `xn1` | 7.5 uA, 4.8 uA/sq, IC about 6 | 5.63 uA, 3.6 uA/sq, Vov 0.25 V, gm/Id 7.1 |
| input `xp1` | 7.5 uA, 1.5 uA/sq, 8% more K than the N pair | 4.76 uA, 0.95 uA/sq, 40.2 uS, the same gm as the N device |
| input `xtn1`, `xtp1` | unit, 15 uA | 10.5 uA and 10.3 uA |
| input `xns1` | near the monitor's 22.5 uA | 0.86 uA against the monitor's 15.8 uA |
| summing `xmna1` | 15 uA from the nf line's 12 uA | 10.5 uA from 8.57 uA |
| summing `xmpa1` | 15 uA, 0.5 V overdrive, 6 uA/sq at 6I | 10.8 uA, 0.41 V, 4.3 uA/sq at 6I (16.1 uA, common mode 3.0 V) |
| summing `xmnca`, `xmpca` | 0.75 and 0.5 uA/sq at 4I | 0.42 and 0.28 uA/sq at 4I (41.8 uA) |
| summing `xmpab`, `xmnab` | 26 uA each at the copies' density | 17.2 and 19.8 uA, 0.92 and 1.07 of the copies' density |
| trim reference `xhr1` | copy 1.15 times the reference | 1.15 by size, 1.10 at mid-supply, because the sense tail units sit at 0.42 V and the reference units at 3.05 V |
| DAC units | iref/32 (16 nA) | 20.5 nA, and 20.5 nA in an open rail DAC |
| DAC bit switch | drops under 10 mV at 32 units | saturated, 0.67 V across it at 32 units |
| output `xkdp`, `xkdn` | kgp near 0.7 V at 0.85 uA, kgn near 2.35 V at 1 uA | kgp 0.79 V at 1.03 uA, kgn 2.26 V at 0.88 uA |
| rail DAC header | the correction that arrives late is under 1 mV | `out` within 2.4 mV of its final value from 5 us on, ss, 3.0 V |
| output clamp | out clamped to 1.3 to 2.0 V, edge 0.35 V from `vdd`/2 | 1.29 to 1.91 V with 2 mV of drive, 1.38 to 1.80 V with 0.2 mV, under 0.04 nA at `vdd`/2 |

The figures at ff (Vdsat 0.14 V and 0.17 V of the cascodes, 75 uA at 4I, the triode replicas at 0.43 V and 0.48 V) and at ss (88 mV for the fold sinks, 1 kohm for the input switches, the shifter and keeper ratios at 1.62 V, 0 C, 3.6 V) held in their own runs and were left as they were.

## Cause
The comments were written from hand calculations at a 12 uA unit, and the pairs, tails and fold sources were later scaled by 1.25 from that figure. The beta multiplier never reached 12 uA. Its NMOS unit was taken to be in moderate inversion, where the current follows R alone, but it runs in strong inversion (gm/Id 6.5, Vov 0.28 V). There the resistor takes the difference of the two overdrives (0.28 V in the unit, 0.12 V in each M unit) less the 47 mV that the body effect adds to the threshold of the M units, whose source sits 0.11 V up. The loop settles where that 0.11 V equals the current times 13.4 kohm, at 8.5 uA. The 0.17 V of the hand calculation would have needed 12.7 uA through the same resistor. Every mirrored figure then falls by the same factor of about 0.71, which the 1.25x scaling turned into 10.5 uA instead of 15 uA.

## Fix
Comments only, each with the operating-point figure rounded or reworded to a design ratio and its current at tt. No device size, node or count changed, the generated DAC netlists differ from the old ones in comments only, and a second `currents` run (`build/signoff/audit_currents_after`) printed the same 718 device currents.

The class-AB references in the bias block and the drivers and Miller capacitors of the output stage were not changed here. Their comments still give 12 uA, 330 uA and 425 uA, against 8.6 uA in the copies and 313 uA in each driver (13 fingers of 24.1 uA and 8 of 39.1 uA).
