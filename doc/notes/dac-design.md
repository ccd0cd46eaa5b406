# Calibration DAC

The DAC copies the 50 nA reference into two legs of identical units, one for the ladder
(itune) and one for the replica (irep). Every unit is its own nfet_01v8 of W = 1 um and
L = 8 um, so that the two legs draw their mismatch independently. Each leg holds 40 base
units, 63 binary-weighted units for d0 to d5, and the itune leg also holds a half unit
(W = 1 um, L = 16 um) as a device of its own. The legs therefore give
iu (40.5 + code) and iu (40 + code).

| port | direction | function |
|---|---|---|
| d0 .. d5 | in | code bits, full swing |
| iu | in | 50 nA forced into the DAC |
| itune | sink | iu (40.5 + code), from the shaper's PMOS diode |
| irep | sink | iu (40 + code), from the replica's PMOS diode |
| enable | in | high keeps irep on; low removes irep and the leg's dump current |
| vdd, vss | supply | |

## Reference and gate bus

The 206 unit gates make a 14 pF bus, which the 50 nA reference alone would take about
140 us to charge. The reference (two by two units, which keeps the unit's shape at four
times its area) therefore drives the bus through an NMOS follower loaded by about 2 uA,
with a 0.3 pF MIM on iu to keep the loop stable. The bus settles to 1% within 4.4 us of
iu appearing.

## Switching

Each bit group steers its current either to the output leg or to a dump node, so the
units never leave saturation and a code step does not kick the bus (see the note on the
code step). The switches are 1/0.15 NMOS devices, which also act as cascodes and hold the
unit drains near 0.9 V. Both legs pass through an output switch of the same size, gated
by `enable` on irep and tied to vdd on itune, so that the two legs see the same drops.
The DAC draws about 2 uA for the follower, a constant 5.2 uA in the itune leg and, while
enabled, 5.2 uA in the irep leg.

## Results

Schematic, tt (1.8 V, 27 C), outputs held at vdd - 0.6 V, dac_tb and dac_start testbenches.

| figure | value |
|---|---|
| itune at codes 0, 1, 32, 62, 63 | 2002.6, 2052.2, 3583.4, 5066.3, 5115.7 nA |
| irep at codes 0, 1, 32, 62, 63 | 1977.2, 2026.9, 3558.2, 5041.0, 5090.4 nA |
| range (code 63 over code 0) | 2.555 |
| step at code 0 and at code 63 | 2.48%, 0.98% |
| smallest step over all 64 codes | 0.935 unit (monotonic) |
| itune - irep at code 0 (the half unit) | 0.510 unit |
| worst irep/itune error against (40 + code)/(40.5 + code) | 0.03% |
| full-scale error at code 32 | -1.15% |
| output at 0.3 V instead of 1.2 V, code 63 | -4.1% |
| output slope between 1.1 and 1.3 V, code 63 | 0.32%/V |
| irep with enable low | 1.8 pA |
| start-up of the bus to 1% | 4.4 us |
| code step 32 to 0, settled to 0.1% | 66 ns |
| irep/itune at code 32, mismatch, 30 samples | 0.53% sigma |
| full-scale error, mismatch, 30 samples | 1.28% sigma |
| smallest step, worst of 30 samples | 0.45 unit (every sample monotonic) |
| itune - irep at code 0 (half unit and leg mismatch), 30 samples | 0.25 unit sigma |

At slow_hot and fast_cold the full-scale error is -2.5% and +0.4%, the leg ratio
error stays at 0.03%, the output slope is 0.26 and 0.39%/V, the smallest step is 0.93
and 0.95 unit, and the output at 0.3 V loses 2.7% and 5.7%.

The full-scale error is common to both legs and is taken up by the search.
