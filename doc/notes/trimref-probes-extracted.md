# Macro benches that probe the trim reference's devices

## Symptom
With the bias leaf extracted, the model bench could no longer read the unit current of `xdut.xbias.xm1` and `xm4`, and with the trim reference extracted neither the model's DAC reference (`xdm1` to `xdm4`) nor the rail-gate bench's references and copies (`xhr1`, `xhc1`, `xlr1`, `xlg1` and their twins).

## Cause
An extracted leaf is a flat netlist whose devices are numbered by the extraction, and signoff renumbers them. Only its nets keep the schematic's names.

## Fix
The model bench reads the bias units and the DAC reference from copies on the macro's lines (`xdut.nb`, `xdut.pb`, `xdut.psl`), each with its drain held at the voltage of the original's drain. The model runs without mismatch, so a copy reads exactly the original's current. The rail-gate bench, whose rows run 10 mismatch samples, needs the devices themselves. It is now a command (`benches/railgate.py`) that finds each probed device in the netlist under test by its model, gate and channel nets and renames the probes of `benches/railgate.sp` before it runs the deck.
