# Clamp divider extracted as plain poly

## Symptom
The first `signoff run signoff/nanrail_output.toml --only drc,lvs` on a layout that Magic's own check passed failed LVS: the ten segments of the clamp divider came out as `res_generic_po` in place of `res_high_po`, so the three series strings between `kt`, `kh`, `kl` and `vss` matched nothing in the schematic.

## Cause
The written GDS had no resistor implant (RPM, layer 86/20) at all, while the generated segments had their poly, resistor marker, P+ implant and nitride cut. Magic forms RPM from the `xhrpoly` type by a `bloat-all` rule, and in the Magic on this machine that layer comes out only the first time that a cell's mask layers are generated. Two `gds write` commands in a row gave RPM in the first file and none in the second, and a `drc check` in the `drc(full)` style, which generates the mask layers for its own rules, has the same effect. The shared `finish` procedure runs the check before the write, so every resistor that it writes lacks its implant, and reading the GDS back makes the segments plain poly.

## Fix
The output stage's script closes with its own `finish_written_first`, which draws the trunks and ports as `finish` does but writes the GDS before Magic's check. The divider then extracts as ten `res_high_po` segments of 0.5/70 with the two dummies shorted to `vss`, LVS matches, and Magic's check and the kit's KLayout deck report no error. Any other leaf with `res_high_po` segments (the bias and trim reference leaves) needs the same order until `finish` is changed.
