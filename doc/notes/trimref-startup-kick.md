# Trim reference start-up held on

## Symptom
In the first plain ngspice run of `nanrail_trimref` with the bias at tt, 27 C the gate-source loop drew 70 uA through its diode instead of about 5 uA, and the DAC reference followed it (`idac` 5.4 uA against 0.51 uA).

## Cause
The kick that pulls the loop's PMOS line `vp` down was a 1/1 NMOS driven by the full supply once the inverter's pull-up lifts `ksu`. It pulled `vp` to within a few hundred millivolts of ground. The follower `xm2` then could not lift `vx` above `vp`, so the inverter never saw the loop running and the kick stayed on.

## Fix
The kick is a long 0.42/8 device that sinks about 10 uA. It lifts the loop out of its zero-current state without holding `vp` below `vx`, and `xsi` pulls `ksu` low once `vx` reaches the loop's own Vgs.
