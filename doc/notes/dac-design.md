# Calibration DAC

The DAC copies the 50 nA reference into two legs of identical units, one for the ladder
(itune) and one for the replica (irep). Every unit is its own nfet_01v8 of W = 1 um and
L = 8 um, so that the two legs draw their mismatch independently. Each leg holds 13 base
units and 63 binary-weighted units for d0 to d5, and the itune leg also holds a half unit
(W = 1 um, L = 16 um) as a device of its own. The legs therefore give iu' (13.5 + code) and
iu' (13 + code), where iu' is the unit current.

The reference is three parallel strings of four units in series, which keeps the unit's shape
at 3/4 of its W/L, so each unit carries 4/3 of iu (66.7 nA from 50 nA). This puts itune at
2.5 uA at code 24, the current assumed for the shaper's mirror at tt. When the shaper's need is
known, the scale is changed here by the string count and length, never with m.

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
puts the trip points of the merged unit near code 24 at tt, 32 at slow_cold, 45 at slow_hot and
14 at fast_cold (interpolated from the code 32 swing against vth - vr at each corner, commit
3e2009a, schematic). Mismatch and the ladder's own terms move these by a few codes.

## Reference and gate bus

The 165 unit gates make an 11 pF bus, which the 50 nA reference alone would take about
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
headers of the replica runs (not a project bench), dac.sch of commit 67bac0e.

| figure | tt | slow_cold |
|---|---|---|
| unit current (nA) | 66.65 | 65.49 |
| itune at codes 0, 1, 24, 32, 62, 63 (nA) | 903.1, 970.1, 2505.2, 3035.3, 5035.5, 5102.2 | |
| irep at codes 0, 1, 24, 32, 62, 63 (nA) | 868.9, 935.9, 2471.1, 3001.1, 5001.4, 5068.1 | |
| base of the itune and irep legs (units) | 13.55, 13.04 | 13.55, 13.04 |
| itune - irep (units) | 0.513 | 0.515 |
| range, code 63 over code 0 | 5.650 | 5.649 |
| smallest and largest step (units) | 0.938, 1.005 | 0.931, 1.006 |

## Compliance

At code 63 with itune loaded by two PMOS LVT diodes of W = 8 um, L = 4 um, as in the shaper of
this branch, the same deck gave:

| figure | tt | slow_cold | slow_hot |
|---|---|---|---|
| itune output (V) | 1.103 | 0.812 | 0.932 |
| unit drain, VDS against VDSAT (V) | 0.907, 0.079 | 0.686, 0.074 | 0.734, 0.093 |
| output switch, VDS against VDSAT (V) | 0.153, 0.066 | 0.087, 0.066 | 0.152, 0.081 |

The units keep more than 0.6 V of margin. The output switch, which only passes the current,
is 21 mV from the edge of saturation at slow_cold, where the diode's VSG is largest. A shaper
diode with a larger VSG at the top code would push it into triode, which costs little because
the unit drains stay near 0.7 V, but it must be rerun with the shaper's own diode.

The 30-sample mismatch figures of the first cut (0.53% sigma of irep/itune at code 32, every
sample monotonic) were not rerun for the shorter legs.
