# Schematic copy dropped from the driver bench

## Symptom
The first driver bench of the output stage was a plain deck with the schematic defined inside a wrapper subcircuit, `.include cells/nanrail_output.spice` between its `.subckt` and `.ends`, beside the extracted leaf. At tt it read 406.07 uA for both copies of each driver and an error of 8e-10%.

## Cause
signoff inlines a deck's includes and drops its copies of the listed cells, nested ones too. The run's deck (`run.sp`) held the wrapper with its instance but without the included schematic, so the wrapper's instance resolved to the extracted `nanrail_output` and the bench compared the extraction with itself. ngspice itself keeps a subcircuit defined inside another local to it, which a two-resistor deck confirmed.

## Fix
The bench is now a command bench (`benches/output_drive.py`) that writes its own deck from `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and the schematic inside the wrapper. The run's deck holds both, and the two copies now differ in their junctions and wiring, by less than 3e-6% in current at every corner, because the drawn fingers are the schematic's devices in the same model bins.
