# Comparator trip point high at ff

## Symptom
In a block run of `nanrail_ctrl` (plain ngspice, schematic) with `out` swept in trim mode, `cmp` tripped 134 mV above vdd/2 at ff, 110 C, 3.6 V.

## Cause
A single inverter on vdd had too little gain ahead of the vccd inverter, which switches near 0.9 V. Its output had not swung far enough at vdd/2 to flip the next stage.

## Fix
A second vdd stage with the same 4:1 sizing was added, followed by a buffer. Both vdd stages were lengthened to 2 um, which also cut the trim-mode crowbar current at tt from 33 uA to 8.4 uA. The trip error is now within 58 mV of vdd/2 at tt, ss, ff and the ss, 0 C, 3.6 V, vccd 1.62 V crossing.
