# Schematic copy stripped from the bias bench

## Symptom
The first bias-current bench was a plain deck with a wrapper subcircuit that included `cells/nanrail_bias.spice`, to hold the schematic next to the extracted leaf. Run by hand, ngspice keeps such a nested definition local to the wrapper. The deck that signoff wrote for its run (`run.sp`) held the wrapper without its include line.

## Cause
signoff drops a deck's own copies of the cells it supplies, and the `.include` line inside the wrapper went with them. The wrapper's instance then named the top-level `nanrail_bias`, the very netlist under test, so the deck compared the leaf with itself.

## Fix
The bench is a command (`benches/bias_current.py`) that reads the schematic file itself, writes it nested inside the wrapper, and includes the header and the netlist that signoff supplies. Its deck under `build/` shows both copies. The extraction holds capacitance alone, so the currents agree to seven digits at every corner. The row checks that the drawn resistor and mirror halves have the schematic's sizes.
