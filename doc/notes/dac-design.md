# Calibration DAC

The DAC copies the 50 nA reference into two legs of identical units, one for the ladder
(itune) and one for the replica (irep). Every unit is its own nfet_01v8 of W = 1 um and
L = 8 um, so that the two legs draw their mismatch independently. Each leg holds 13 base
units and 63 binary-weighted units for d0 to d5, and the itune leg also holds a half unit
(W = 1 um, L = 16 um) as a device of its own. The legs therefore give iu' (13.5 + code) and
iu' (13 + code), where iu' is the unit current.

The reference is three units in parallel, so each unit carries a third of iu (16.67 nA from
50 nA). This puts itune at 0.625 uA at code 24, which the shaper's 1:1 mirror gives every
unit at tt. The scale is changed here by the number of reference units, never with m.

| port | direction | function |
|---|---|---|
| d0 .. d5 | in | code bits, full swing |
| iu | in | 50 nA forced into the DAC |
| itune | sink | iu' (13.5 + code), from the shaper's PMOS diode |
| irep | sink | iu' (13 + code), from the replica's PMOS diode |
| enable | in | high keeps irep on; low removes irep and the leg's dump current |
| start | in | high pulls iu up at power-up |
| vdd, vss | supply | |

## Range

With n0 = 13 the range is 5.65:1, against 2.55:1 with the first cut's 40 base units. A unit
whose gm follows ib less than proportionally needs the wider range, and the replica testbench
puts the trip points of the merged unit near code 25 at tt, 33 at slow_cold, 45 at slow_hot and
15 at fast_cold (interpolated from the code 32 swing against vth - vr at each corner, commit
1efb963, schematic). Mismatch and the ladder's own terms move these by a few codes.

## Reference and gate bus

The 157 unit gates make an 11 pF bus, which the 50 nA reference alone would take about
110 us to charge. The reference therefore drives the bus through an NMOS follower loaded by
about 2 uA, with a 0.3 pF MIM on iu to keep the loop stable.

## Switching

Each bit group steers its current either to the output leg or to a dump node, so the units
never leave saturation and a code step does not kick the bus (see the note on the code step).
The switches are 1/0.15 NMOS devices, which also act as cascodes and hold the unit drains near
0.9 V. Both legs pass through an output switch of the same size, gated by `enable` on irep and
tied to vdd on itune, so that the two legs see the same drops.

## Results

Schematic, outputs held at vdd - 0.6 V, an operating-point deck run by hand from the signoff
headers of the replica runs (not a project bench), commit 1efb963.

| figure | tt | slow_cold |
|---|---|---|
| unit current (nA) | 16.60 | 16.04 |
| itune at codes 0, 1, 24, 32, 62, 63 (nA) | 225.1, 241.8, 624.3, 756.1, 1254.4, 1271.0 | 217.6, 233.7, 603.3, 730.6, 1212.1, 1228.2 |
| irep at codes 0, 1, 24, 32, 62, 63 (nA) | 216.6, 233.3, 615.7, 747.6, 1245.8, 1262.5 | 209.3, 225.4, 595.0, 722.3, 1203.8, 1219.9 |
| base of the itune and irep legs (units) | 13.56, 13.05 | 13.56, 13.05 |
| itune - irep (units) | 0.516 | 0.519 |
| range, code 63 over code 0 | 5.646 | 5.645 |
| smallest and largest step (units) | 0.926, 1.006 | 0.915, 1.007 |

## Compliance

At code 63 with itune and irep each loaded by the shaper's diode (`pfet_01v8_lvt`, W = 12 um,
L = 20 um), the same deck gave:

| figure | tt | slow_cold | slow_hot |
|---|---|---|---|
| itune output (V) | 1.021 | 0.742 | 0.846 |
| itune (nA) | 1268.8 | 1222.4 | 1255.9 |
| unit drain, VDS against VDSAT (V) | 0.962, 0.053 | 0.717, 0.049 | 0.791, 0.063 |
| output switch, VDS against VDSAT (V) | 0.035, 0.056 | 0.012, 0.064 | 0.031, 0.070 |

The units keep more than 0.65 V of margin at every corner. The output switch, which only passes
the current, is in triode at the top code, and at slow_cold the itune at code 63 is 0.5% under
the value with the output held at vdd - 0.6 V. The code where each corner trips is below 50, so
this costs nothing in the search.

The 30-sample mismatch figures of the first cut (0.53% sigma of irep/itune at code 32, every
sample monotonic) were not rerun for the shorter legs and the smaller unit current.
