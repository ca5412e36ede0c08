# Miller capacitor dropping out under load current

## Symptom
The `loop` bench takes a parameter `iload` that moves the return of `rl` by `iload` times `rl` from mid-supply, so that `iload` flows out of the held output (positive while the amplifier sources). With 300 ohm in parallel with 100 pF, mid-supply common mode and 3 mA sourced, `signoff sim signoff/nanrail.toml loop --corner ss` read a UGF of 2.18 MHz against 0.67 MHz for the same load with no current, and the row `ugf_iload` (at most 20%) read 225.6% (schematic). Sinking 3 mA gave 1.04 MHz (55.4%). The phase margin stayed between 73 and 78 degrees, and `pm_iload` was met.

## Cause
Each Miller capacitor reached its driver gate through a single device, a PMOS on `pdrv` (gate `tmh`, body on vdd) and an NMOS on `ndrv` (gate `tmh_b`). With its body on vdd the PMOS only conducts with more than about 1.4 V on `pdrv` at ss. The operating points of the ss run (plain ngspice on a copy of the generated deck, schematic) show the switch going from 1.3 kohm at no load (`pdrv` at 1.76 V) to 3 Mohm while sourcing 3 mA (`pdrv` at 1.22 V). The P-side capacitor then drops out, which halves the Miller capacitance.

## Fix
Each switch is now a transmission gate of a 20/0.5 NMOS on `tmh_b` and a 40/0.5 PMOS on `tmh`, and both open while `tm` is high. The hand calculation is kept beside the devices in `cells/nanrail_output.spice`. A DC sweep of one gate from 0 V to vdd (plain ngspice with the kit's models, schematic) confirms it.

| Corner | Worst gate resistance | At | Nulling resistor |
|---|---|---|---|
| tt | 342 ohm | 2.11 V | 1354 ohm |
| ss | 592 ohm | 1.75 V | 1506 ohm |
| ff | 280 ohm | 2.51 V | 1219 ohm |

Operating points of the same devices give each gate about 18 fF of junction and 27 fF of channel on `pdrv` or `ndrv`, and about 90 pA of reverse junction leakage for both gates at ff, 110 C in power-down. The added capacitance costs up to 1 degree on the locked phase-margin rows. The power-down current from `signoff sim signoff/nanrail.toml supply --corner ff` is still 0.0097 uA (schematic). With `tm` high the gates read above 5e10 ohm at ss and ff (operating points on a copy of the generated `loop` deck, schematic).

## Figures before and after
All figures come from `signoff sim signoff/nanrail.toml loop --corner CORNER` on the schematic, before and after the change of the switches, with 300 ohm, 100 pF and mid-supply common mode. The reference is the same load with no current.

| Corner | Load | UGF before | Shift before | PM before | UGF after | Shift after | PM after |
|---|---|---|---|---|---|---|---|
| tt | none | 0.912 MHz | | | 0.903 MHz | | |
| tt | sinks 3 mA | 1.311 MHz | 43.7% | 76.6 deg | 1.303 MHz | 44.3% | 76.2 deg |
| tt | sources 3 mA | 1.269 MHz | 39.1% | 79.5 deg | 1.261 MHz | 39.7% | 77.8 deg |
| ss | none | 0.668 MHz | | | 0.661 MHz | | |
| ss | sinks 3 mA | 1.038 MHz | 55.4% | 77.5 deg | 1.033 MHz | 56.1% | 76.7 deg |
| ss | sources 3 mA | 2.175 MHz | 225.6% | 72.8 deg | 1.000 MHz | 51.2% | 78.8 deg |
| ff | none | 1.213 MHz | | | 1.201 MHz | | |
| ff | sinks 3 mA | 1.603 MHz | 32.2% | 73.9 deg | 1.590 MHz | 32.4% | 73.5 deg |
| ff | sources 3 mA | 1.550 MHz | 27.8% | 75.5 deg | 1.540 MHz | 28.3% | 74.8 deg |

The locked rows of the same runs stay met. The worst `pm_c` moved from 66.4, 69.0 and 63.7 degrees (tt, ss, ff) to 65.7, 68.0 and 63.0 degrees, and the worst `pm_rc` from 77.9, 80.0 and 76.0 degrees to 77.6, 79.6 and 75.8 degrees.

## Remaining shift
The switch fix removes the dropout, but `ugf_iload` is still missed at every corner, by 28 to 56%. The rest of the shift comes from the output stage. Into 300 ohm the output stage gain A2 is only about gm,out times 300 ohm, and the Miller loop gives a UGF of about gm,in / (2 pi Cc) times A2 / (1 + A2). At ss the driver transconductances add up to 4.3 mS at no load and to 9.6 mS while sinking or 9.7 mS while sourcing 3 mA, which takes A2 from about 1.3 to 2.9. No switch or nulling resistor in the Miller path changes this. Three attempts were recorded, each on the schematic.

| Attempt | Run | Worst shift tt | Worst shift ss | Worst shift ff |
|---|---|---|---|---|
| Transmission gates 20/0.5 N and 40/0.5 P, committed | `signoff sim ... loop` at each corner | 44.3% | 56.1% | 32.4% |
| Switches replaced by 1 ohm | plain ngspice on a copy of the generated deck | 43.2% | 54.4% | 31.8% |
| Miller capacitors taken to the cascode sources `ftb` and `fbb` (indirect compensation) | plain ngspice on a copy of the generated deck | 11.1% | 11.9% | 33.6% |

The third attempt is an architecture change (it needs two more ports on `nanrail_output` and uses nodes of the summing stage), so it was not committed at the time. It is now the circuit, as described below.

Note that the UGF at 3 mA lies 17 to 22% below the UGF into 100 pF alone (`ugf_mid_mhz` from `signoff sim signoff/nanrail.toml ugf` after the fix, 1.574, 1.241 and 1.972 MHz at tt, ss and ff, schematic). With 300 ohm and no load current the UGF at ss is 0.66 MHz.

## Indirect compensation
Each 3 pF capacitor now runs from `out` to the source of a summing-stage cascode, `ftb` for the P cascode `xmpcb` above `pdrv` and `fbb` for the N cascode `xmncb` above `ndrv`. The capacitor current reaches the driver gate through the cascode, so the output stage no longer loads its own Miller capacitor and the UGF is about gm,in / (2 pi 6 pF) whatever A2 is. The nulling resistors are gone, because the cascode passes no signal back from its drain and there is no right-half-plane zero to cancel. The cascode's 1/gm (1.5 to 2.7 kohm) in series with the capacitor puts a left-half-plane zero near 15 MHz. Each trim-mode switch is a transmission gate of 20/0.5 P and 10/0.5 N between `out` and the bottom plate, at most 1.2 kohm at ss (DC sweep of one gate, plain ngspice with the kit's models). With the switch on the `out` side the floating plate keeps its charge in trim mode, while a plate left on `ftb` or `fbb` would follow `out` more than 1 V past a rail. A transient on a copy of the generated `wake` deck at tt, with `tm` high from 20 to 300 us, kept both plates between 0.05 and 1.77 V while `out` sat at ground, and `out` was back within 5 mV of 1.65 V 0.5 us after `tm` fell. The estimated wire loads of `ftb` and `fbb` in `cells/nanrail.spice` grew from 40 to 90 fF for the run to the output stage.

### Cause of the shift at ff in the earlier attempt
The earlier attempt ran on the summing stage from before its cascode lines were biased from replica stacks (`doc/notes/cascode-triode-ff.md`). There, at ff, `xmpcb` sat in triode with no load current (`ftb` at 2.64 V, `pdrv` at 2.52 V, gds 337 uS against gm 161 uS), and `xmncb` entered triode while sourcing 3 mA (gds 115 uS against gm 449 uS). A cascode in triode no longer holds its source, so `ftb` or `fbb` followed the driver gate and the capacitor acted as a plain Miller capacitor again. Operating points and AC runs of copies of the generated `loop` deck at ff (plain ngspice, extracted input stage) show it:

| Summing stage | Miller capacitors to | Worst shift at ff |
|---|---|---|
| before the replica bias | driver gates | 32.9% |
| before the replica bias | cascode sources | 34.0% |
| with the replica bias | cascode sources | 11.2% |

With the replica bias `xmpcb` reads gm 547 to 582 uS against gds 6 to 30 uS at ff over the three load currents. The indirect compensation therefore relies on both output-branch cascodes staying in saturation, which the row `sum_margin` guards.

### Figures before and after
All figures come from `signoff sim signoff/nanrail.toml loop --corner tt,ss,ff` with the extracted input stage and the other blocks on the schematic, into 300 ohm and 100 pF at mid-supply common mode. The reference is the same load with no current.

| Corner | Load | UGF before | Shift before | PM before | UGF after | Shift after | PM after |
|---|---|---|---|---|---|---|---|
| tt | none | 0.903 MHz | | | 1.414 MHz | | |
| tt | sinks 3 mA | 1.306 MHz | 44.7% | 75.7 deg | 1.583 MHz | 11.9% | 74.2 deg |
| tt | sources 3 mA | 1.264 MHz | 40.0% | 77.4 deg | 1.530 MHz | 8.1% | 73.6 deg |
| ss | none | 0.660 MHz | | | 1.097 MHz | | |
| ss | sinks 3 mA | 1.032 MHz | 56.3% | 76.2 deg | 1.244 MHz | 13.4% | 74.5 deg |
| ss | sources 3 mA | 0.999 MHz | 51.4% | 78.4 deg | 1.204 MHz | 9.7% | 74.3 deg |
| ff | none | 1.220 MHz | | | 1.779 MHz | | |
| ff | sinks 3 mA | 1.598 MHz | 31.0% | 72.9 deg | 1.979 MHz | 11.2% | 71.4 deg |
| ff | sources 3 mA | 1.546 MHz | 26.7% | 74.4 deg | 1.904 MHz | 7.0% | 70.7 deg |

The row `ugf_iload` is met at every corner. The rest of the shift comes from the driver gate capacitance, about 0.43 pF on `pdrv` and 0.23 pF on `ndrv`, which still appears at the output divided by A2.

The locked rows of the same runs, worst of each corner (tt, ss, ff):

| Row | Before | After |
|---|---|---|
| `pm_c` | 65.2, 67.4, 62.7 deg | 72.1, 74.0, 70.2 deg |
| `pm_rc` | 77.3, 79.4, 75.2 deg | 72.2, 73.6, 70.8 deg |

From `signoff sim signoff/nanrail.toml ugf wake` before and `signoff sim signoff/nanrail.toml ugf wake buffer opmargin swing supply startup` after, each on its rows' own corners, `ugf_mid_slow` went from 1.243 to 1.297 MHz, `ugf_flat` from 14.1% to 14.7% (ff) and `wake` from 1.33 to 0.96 us (ss). After the change `function` reads 0.52 mV (ff), `sum_margin` 64.7 mV, `swing_high` 0.226 V, `swing_low` 0.173 V, `iq` 0.427 mA and `ipd` 0.0098 uA. `signoff sim signoff/nanrail.toml trim` reads `offset_trimmed` 0.23 mV at most over 30 samples, `signoff sim signoff/nanrail.toml cosim` reads no differing code, and the rows of `signoff sim signoff/nanrail.toml ctrl` and `signoff sim signoff/nanrail_input.toml gm` stay met.

### Gain margin
The magnitude crosses 0 dB once at every corner and load, but a resonance between 15 and 39 MHz rises up to 22 dB above the dip before it, at ss while sinking 3 mA. The gain margin is 15.0 dB there and at least 18.4 dB at the other points (AC runs of copies of the generated `loop` decks above, plain ngspice). With the direct Miller capacitors it was about 23 dB at ff. Series resistance in the capacitor path trades gain margin for phase margin. On the same copies with the earlier 40 fF wire loads on `ftb` and `fbb`, ideal 3 pF capacitors with no switch give 18.9 dB at worst, a 40/0.5 P with 20/0.5 N gate 16.8 dB, the chosen gate 15.2 dB and a 3 kohm resistor added in series 8.1 dB, while the phase margins move the other way by up to 4 degrees.
