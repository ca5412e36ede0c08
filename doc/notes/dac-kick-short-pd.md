# Trim DAC kick lost after a short power-down

## Symptom
A `pd` pulse of 100 ns given after a settled wake was followed by a slower wake than the first one. In a hand deck copied from a `wake` run at ss, 3.0 V, code -32 (`pd` released at 1 us, raised at 15 us for 100 ns), the mid DAC's line `idac` was lifted only to 0.45 V by the kick at the second release, against 0.73 V after a long power-down, and `out` stayed about 9 mV above its final value until 19.5 us, so the second wake took about 4.8 us. With the short pulse added to the `wake` bench, the old kick read 4.73 us at ss, code -32, and 4.69 us at code +31 (`signoff sim signoff/nanrail.toml wake --corner ss -j 1 --out build/signoff/wake_wake_ss_oldkick`, DACs extracted, 2.0 minutes).

## Cause
The kick capacitor's plate `kick` is discharged in power-down by `xkick_n`, which was 0.42/4 and sank about 25 uA at ss. The 100 ns pulse at the pin holds `pdh` high for only about 42 ns at ss, because `pdh` rises about 60 ns after the pin and falls within a few ns of it, so `kick` fell from 3.0 V only to 1.1 V. At the next release the kick swung 1.9 V in place of 3.0 V, and the reference current had to charge the rest of the 3.4 pF line.

## Attempts
The trim DAC alone, with its line extracted (the subcircuit of the `wake` run), its reference from a 0.64 uA source switched by `pdh`, and `pdh` held high for 50 ns (plain ngspice with `ngbehavior=hsa`, corners from the `railgate` runs):

| `xkick_n` | `kick` at the end of the pulse, tt / ss / ff | Lowest `iref` in the pulse, tt / ss / ff |
|---|---|---|
| 0.42/4 | 0.75 / 0.87 / 0.87 V | -0.04 / -0.03 / -0.05 V |
| 0.42/1 | 8 / 18 / 9 mV | -0.08 / -0.07 / -0.10 V |
| 0.42/0.7 | 2 / 4 / 2 mV | -0.09 / -0.07 / -0.10 V |
| 0.42/0.5 | 0.4 / 1 / 0.5 mV | -0.08 / -0.07 / -0.10 V |

Half a microsecond after the short release, the line with 0.42/1 stood at 0.80, 0.82 and 0.71 V at tt, ss and ff, against 0.79, 0.81 and 0.69 V after a long power-down, and below its final 0.87, 0.94 and 0.73 V, so the kick still lands below the final level.

## Fix
`xkick_n` is 0.42/1 in the generator and in the layout script. By hand, at W/L 0.42 and 2.1 V of overdrive it sinks about 100 uA, so 0.6 pF falls out of saturation in about 5 ns, and the triode tail at about 10 kohm takes it to a few tens of mV within 40 ns. In the block at ss it peaks at 70 uA. In the whole circuit at ss (a hand deck of the `wake` run with a 2 ns step) it leaves `kick` at 38 mV when `pdh` falls after its 42 ns, and the clamp keeps `idac` above -63 mV. At ss, 0 C, 3.6 V with `vccd` at 1.62 V, where the shifters are slowest against the supply, `pdh` stays high for 56 ns and `kick` ends at 4 mV (the same hand deck with `vdd` at 3.6 V). A longer device would reset too late, and a shorter one gains nothing within the pulse. The `wake` bench now raises `pd` for 100 ns at 31 us after the first wake and prints the second wake as `wake_short_pd_us`, in the row `wake_short_pd` at every corner. With the fix it reads 3.42 us at ss, 2.84 us at tt and 2.36 us at ff (`signoff sim signoff/nanrail.toml wake -j 2 --out build/signoff/wake_wake_all_2`, input stage, summing stage and DACs extracted, 2.7 minutes), and 3.25 us at the crossing `ss_low_rc` (`signoff sim benches/crossings.toml wake --corner ss_low_rc,ss_cold_hv,ff_hot_lv,ff_high_rc -j 2`, 2.8 minutes). The record keeps its 61 us, so the bench takes no longer. `signoff run signoff/nanrail_trimdac.toml` passes with the new layout (largest step 1.58 LSB at ss, LVS, DRC and its layout fault), and `signoff/nanrail_raildac.toml` as well (1.36 LSB at ff).
