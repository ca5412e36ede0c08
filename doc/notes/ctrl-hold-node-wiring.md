# Short pd pulse lost on the drawn control block

## Symptom
With the control block simulated from its extraction, the `wake` bench read `wake_short_pd_us` = 0 at tt and ss (`signoff sim signoff/nanrail.toml wake --corner tt,ss -j 2`), against 2.81 us at tt with the block's schematic. The row `wake_short_pd` was met, but only because the 100 ns `pd` pulse no longer powered the macro down, so there was no second wake to time. In a hand deck copied from the tt run, `pdh` stayed below 1 mV through the pulse, and `pd_hold` rose to 0.53 V, against 2.86 V on the schematic.

## Cause
In power-down `pd_hold` is lifted only by the ten long devices of the hold pull-up, about 0.15 uA, so its rise time is set by its capacitance. On the schematic that is a few fF of junctions and gates, and `pdh` rises about 60 ns after the pin. The first layout drew `pd_hold` as a trunk, from the pull-up's last device in its own bank to the release device, the keeper and the hold inverter in the next one, and it extracted 29 fF of wiring.

## Fix
The last pull-up device, the keeper, the release device and the hold inverter now lie side by side in one row, with the N devices against the N column's right side next to the vdd well, and `pd_hold` is a local net of that row. Its wiring fell to about 12 fF, still several times the schematic's node, because every local net of the banks runs on its own track at 0.6 um pitch (a local net of a shifter extracts 12 to 13 fF as well). The shortest `pd` pulse that powers the macro down is now between 200 and 300 ns at tt and at ss, 3.0 V (hand decks of the `wake` runs with the pulse at 100, 200, 300, 500 and 1000 ns, `pdh` peaking at 1 mV for 200 ns and at 3.15 V for 300 ns). With a 300 ns pulse the second wake takes 2.99 us at tt and 3.52 us at ss (`signoff sim signoff/nanrail.toml wake --corner tt,ss -j 2 --at wpulse=3e-7`), so the kick capacitor still resets within the shortest pulse that takes effect.

The 100 ns pulse of the `wake` bench then timed no wake, and the row `wake_short_pd` was met without covering the shortest power-down.

## Second fix
The ten pull-up devices are now 4 um long in place of 20 um, so the hold carries about 0.8 uA while enabled at tt (the `currents` bench on the schematics), which the release device sinks with ease, and a 100 ns pulse powers the drawn block down again. In power-down the chain carries nothing, because `pd_hold` sits at `vdd`. The `wake` bench also keeps `pdh` and fails where the pulse does not raise it past half its power-down level, so a pulse that takes no effect can no longer pass. With every leaf drawn, `signoff sim signoff/nanrail.toml wake --corner tt,ss` read a second wake of 3.47 us at tt and 4.18 us at ss, against 5 us.
