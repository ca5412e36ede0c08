# Trim DAC gate line slow to wake

## Symptom
In a block run of `nanrail_trimdac` at ss, 0 C, 3.0 V (plain ngspice, schematic), the unit gate line took 1.7 us after power-down release to bring `ia - ib` within 10% of its final value, against a block target of 0.5 us in the wake budget.

## Cause
About 1.4 pF of unit gates is charged by the DAC reference current alone, which is under 1 uA.

## Fix
A source-follower boost was tried first and oscillated. A smaller short-channel reference diode made the mirror ratio drift by 20% across corners. Both were dropped. A 0.29 pF MIM capacitor now kicks the gate line from an inverted `pdh` at release, sized to stay below the final line voltage at every corner. The line reaches 10% in 0.93 us at ss, so the block target of 0.5 us is still missed. The whole macro meets the wake row with it (the `wake` bench reads about 1.0 us at ss at both end codes), so the block target is left open.
