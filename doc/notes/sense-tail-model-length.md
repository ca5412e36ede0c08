# N sense tail longer than the longest model bin

## Symptom
With the sense pairs and their tails drawn, `signoff sim signoff/nanrail_input.toml gm --corner tt` stopped before its first operating point with ngspice's `could not find a valid modelname`, on the extracted N sense tail `w=7.2 l=24` and its dummies.

## Cause
The kit's continuous `nfet_g5v0d10v5` and `pfet_g5v0d10v5` models have no bin beyond L = 20.2 um. A longer gate has no model at any corner, in the schematic as in the extraction. The P sense tail at L = 16 um was inside the range.

## Fix
Both sense tails are now 11 repeated units of the trim reference lines, 1/20 (N) and 2/16 (P). A gate longer than 20 um needs devices in series, as in the hold pull-ups of `cells/nanrail_ctrl.spice`.

The units cost area. At 21.5 um (N) and 17.5 um (P) a unit along the row, one row of 13 would be 280 um wide, so the layout script folds a group into several rows in one ring, each row with a dummy at both ends: six rows of at most four (N) and four rows of at most five (P). A terminal on the ring net gets a bus of its own wherever a strip to the ring would cross another row. The two tail rings cover 4,650 um2 of the drawn stage's 23,470 um2.

The copy mirrors of the trim reference met the same limit at L = 30 um, and run at 1.33/20.
