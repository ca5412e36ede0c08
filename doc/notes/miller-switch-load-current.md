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

The third attempt is an architecture change (it needs two more ports on `nanrail_output` and uses nodes of the summing stage), so it was not committed. At ff its shift stays near 30%, and it would need more work there as well.

Note that the UGF at 3 mA lies 17 to 22% below the UGF into 100 pF alone (`ugf_mid_mhz` from `signoff sim signoff/nanrail.toml ugf` after the fix, 1.574, 1.241 and 1.972 MHz at tt, ss and ff, schematic). With 300 ohm and no load current the UGF at ss is 0.66 MHz.
