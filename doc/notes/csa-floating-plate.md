# Floating plate between the Cf squares

## Symptom

With Cf made of two MIM squares in series, the operating point failed with a singular matrix
at the middle plate. ngspice fell back to a transient operating point that left in at 0.05 V
and X at the supply.

## Cause

The middle plate has no DC path, so its voltage is undefined in DC analysis.

## Fix

An off `nfet_01v8` (W = 0.42 um, L = 1 um, gate and source on vss) drains to the middle plate.
Its leakage gives the node a DC value with a time constant of many milliseconds, far longer
than the 90 us decay, and its junction adds about 1 fF.
