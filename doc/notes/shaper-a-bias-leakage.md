# Shaper: the gate of A's bias string drifted after the preset

## Symptom

Once the preset opened, the channel kept its gain and peaking time only for the first
milliseconds. From the operating point of the released channel (code held at the corner's
calibrated code, every preset line low, gmin at 1e-15 S so that the devices' own leakage sets
the floating nodes), the released bench at commit 616b69b gave:

| corner | code | gain, 10 fC | peaking time, 10 fC | undershoot after 60 fC |
|---|---|---|---|---|
| slow_hot | 44 | 2.276 mV/fC | 1.575 us | 24.2% |
| tt | 25 | 3.035 mV/fC | 1.731 us | 3.4% |

In that operating point the string's gate (`rgate`) sat at 1.4 mV at slow_hot and 57 mV at tt,
against the 475 and 342 mV of its preset level (`rg`). The main bench and the fixed-code decks
pulse the channel within about 100 us of the preset, before the gate has moved, so they never
showed it.

## Cause

The gate is preset through the NMOS switch MSG and then rests on Cg, with no other DC path. The
switch's drain junction to the substrate was its only leakage: 0.29 pA at 85 C and 1.1 fA at
27 C with 0.475 V across it (scratch operating point of the switch and two string devices,
gmin 1e-15 S; with the switch removed the node carried no current, since the kit's models give
the string's gates no leakage). On about 0.2 pF that moves the gate by about 1.5 mV/ms at
85 C, until the switch's own subthreshold current balances the junction near vss. The lower
gate turns the 13-device string on harder, so the high-pass corner at A rises and the shaper's
input is differentiated. The fixed-code `.noise` and `.ac` decks take their operating point
with the preset open, so their gate sat wherever the leakage and the simulator's gmin put it.

## Fix

MSG sits in an isolated p-well (deep n-well on vdd) whose tap is `rg`. Its junctions on the gate
then have no bias once the gate is at its preset level, so the one leakage left on the gate
pulls it toward `rg` from either side. It acts as a pseudo-resistor of about 1e11 ohm at 85 C
for small steps and saturates at its reverse current, 0.28 pA at 85 C, when A lifts the gate,
so the gate still rides on A within a pulse. This is the rule that the bias block already
follows for its filter switches: every junction on a held node leaks toward its own source.
The p-well's junction to the deep n-well leaks into `rg`, which the diodes' sink of about 1 nA
absorbs. That junction is a layout parasitic and is not in the schematic, like the n-wells of
the string on A.

## Result

Released bench, schematic, commit 383f2cc (`signoff sim` at each corner, and the same figures
in `signoff run --only spec`). The crossings come from a scratch configuration made by
`tools/crossings.py` with two corners added.

| corner | code | gate against `rg` | gain, 10 fC | peaking time, 10 fC | undershoot after 60 fC |
|---|---|---|---|---|---|
| tt | 25 | +0.003 mV | 3.249 mV/fC | 1.795 us | none |
| slow_hot | 44 | 0.000 mV | 2.848 mV/fC | 1.776 us | none |
| slow_cold | 34 | -0.065 mV | 2.855 mV/fC | 1.751 us | none |
| fast_cold | 13 | -0.016 mV | 3.747 mV/fC | 1.828 us | none |
| ss, 1.98 V, 0 C, high R and C | 32 | | 2.864 mV/fC | 1.756 us | none |
| ff, 1.98 V, 85 C, low R and C | 15 | | 3.850 mV/fC | 1.964 us | none |
| ff, 1.62 V, 85 C, low R and C | 19 | | 3.833 mV/fC | 1.883 us | none |

These are the figures of a fresh calibration. The two ff, 85 C crossings still miss the gain
window, and the first of them the peaking-time window, from the untrimmed gain there and from
the search that ends three codes low. Neither comes from A's bias.

A 3 ms run of the same deck at slow_hot, past the whole return of X after 60 fC, kept the gate
within 2.3 mV of A's own movement: A rose 184 mV, fell 47 mV below its rest as X came back, and
out moved by at most 0.24 mV after the pulse.
