# Bias mirror ratios

## Symptom

A 10:1 NMOS mirror drawn as one device with 10 fingers against one single-finger device gave
a ratio of 1.27, not 10. Later, with cascoded outputs, every output was 7 to 10% low, and the
PMOS outputs sat with 0.08 V across their sources.

## Cause

- The kit's continuous models shift the threshold through the total width of an instance, so
  a wide multi-finger device and a narrow one of the same finger width are different devices.
- The iref diode ran at 0.7 V drain voltage and its cascoded copies at 0.14 V.
- The first PMOS cascode gate came from a narrower diode, which in weak inversion sits only
  about 50 mV below the unit's gate.

## Fix

- Every ratio is a count of separate, identical single-finger units.
- The iref diode has its own LVT cascode with the gate on iref, so it runs at the same drain
  voltage as the copies.
- The cascode gate is taken 0.19 V below a unit diode through a 200 um `res_high_po` on 1 uA.

The outputs are now within 3% of their nominal values at all four corners.
