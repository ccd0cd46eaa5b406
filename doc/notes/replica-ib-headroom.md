# Replica ib port too low for the DAC

## Symptom

With a pfet_01v8 diode of W = 4 um and L = 4 um at the ib port, the port sat at
0.56 V at code 32 (tt). At 1.62 V and code 63 that would leave the DAC's irep leg
close to its 0.3 V compliance limit, where its current is already 4% low.

## Cause

The regular PMOS has a threshold near 0.9 V at this length, and the diode needed a VSG of
1.24 V for 3.6 uA at W/L = 1.

## Fix

The diode and its mirrors are now pfet_01v8_lvt of W = 8 um and L = 2 um, which puts the
port near 1.2 V at tt. The shaper's ib diode must stay as high for the same reason,
because the itune leg sees the same compliance.
