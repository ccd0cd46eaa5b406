# Replica integrator

The replica is one chopped unit (`ota_chop`) that integrates vs = vsp - vsn onto Crep,
starting from vr, for the four clock periods of each search step. The unit runs unchopped for
the first two periods and chopped for the last two, so its offset charge of the first
half is taken back in the second half while out keeps rising toward vth. A single level
buffer sets out to vr during reset and drives the comparator's reference from vth while out
integrates. Its offset therefore sits at both ends of the swing and cancels.

| port | direction | function |
|---|---|---|
| vsp, vsn | in | integration input, pair gates through the input chopper |
| vr | in | reset level, buffer gate during reset |
| vth | in | threshold, buffer gate while integrating |
| out | out | integrator node, comparator inp |
| ref | out | buffered vth, comparator inn, held on 4 pF during reset |
| ib | source | irep is drawn out by the DAC |
| rst | in | high holds out at vr |
| chop | in | high swaps the unit's inputs and output branches |
| vdd, vss | supply | |

## Chopped unit

`xschem/ota_chop.sch` holds the devices of `xschem/ota.sch` with the same names and sizes,
plus the chopper:

- a transmission gate pair (1/0.15 um each side) that swaps inp and inn at the pair gates,
- NMOS switches (2/0.15 um) between the fold nodes fa, fb and the NMOS cascode sources,
- PMOS switches (2/0.15 um) between the mirror drains pa, pb and the PMOS cascode sources,
- an inverter for the complement of chop.

With chop high the pair, the folding sinks and the top mirror all change sign with respect to
out, while the signal keeps its sign. The switches sit on low-impedance nodes whose levels
barely differ, so a swap moves little charge onto out. The chopper carries no signal current
when chop is steady, and the unit's gm law is that of `ota`.

The schematic is derived from `ota.sch` by relabelling the pair gates and the cascode sources.
Any change to `ota.sch` must be repeated here, since the replica only tracks the ladder if the
two units are the same devices.

## Bias

The DAC draws irep out of one diode (`pfet_01v8_lvt`, W = 12 um, L = 20 um), and one leg of the
same device feeds the unit's ib, so the unit runs at irep (0.62 uA at code 24, tt). These are the
shaper's own diode and leg, which give every ladder unit itune. The level buffer is mirrored
from the same diode through short devices, about 15 and 30 times irep.

## Crep

The first cut used eight `cap_mim_m3_1` plates of 22.55 um (8.3 pF), from
gm vs N T / Crep = vth - vr with the unit's gm at code 24 at tt (8.2 uS), vs = 0.15 V,
N T = 3 us and vth - vr = 0.44 V, less the 2.6% that each chop edge costs (see the note on the
chop edge).

vs and vth - vr were then both halved (75 mV and 0.22 V), which keeps their ratio and so the
calibrated gm, and keeps the replica's output within 0.47 to 0.69 V. Crep is now eight plates
of 18.45 um, about 5.5 pF, for a window of four periods (2 us), centred from channel runs on the
schematic (see the note on the search's settling).

## Level buffer

A two-stage follower (PMOS LVT pair on about four times irep, NMOS common source on about
eight times irep, Miller capacitor with a nulling resistor) drives the node `level`. An input
select switches its gate between vr (rst high) and vth (rst low). The reset switch (NMOS
4/0.15) connects out to `level` while rst is high, and a transmission gate connects ref to
`level` while rst is low. The select follows rst through a second, slow inverter, so the reset
switch is open before the buffer starts moving toward vth.

All of it follows irep, so the replica draws nothing when the DAC's `enable` is low.

## Results

Schematic, replica testbench (`benches/replica.sp`), commit 1efb963, with the unit of
`ota.sch` as merged at that commit. The levels are those of the bias string at tt, scaled at
each corner by the sheet resistance of `res_high_po` (the string scale below), because the
string is fed by a copy of iref. The gm figures are taken with out held at mid-swing and the
inputs on vcm, and the leak between vr and mid-swing. The transient is at code 32, with the vsp
and vsn taps through 40 kOhm. The chop error compares the chopped swing with the offset-free
swing, the mean of upward and downward unchopped runs in both chop states. The level error is
the swing from the reset level to ref against vth - vr at the pins. The leak error compares the
unchopped upward swing with the slope at mid-swing times 3 us. All three are given in percent
of vth - vr.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| string scale | 1.000 | 1.115 | 1.167 | 0.848 |
| gm at codes 0, 24, 32, 63 (uS) | 4.84, 8.16, 8.99, 11.73 | 4.81, 8.30, 9.20, 12.03 | 4.39, 7.47, 8.25, 10.69 | 5.18, 8.66, 9.53, 12.37 |
| large over small-signal gm at codes 0, 24, 32, 63 (%) | 3.53, 0.63, 0.95, 1.44 | 3.94, 0.40, 0.71, 16.5 | 2.56, 1.08, 1.32, 8.50 | 4.36, 0.42, 0.76, 1.37 |
| gm ro at codes 0, 24, 32, 63 | 5638, 4672, 4128, 1156 | 5750, 4475, 3431, 477 | 5736, 3133, 1640, 54 | 5400, 3665, 3060, 510 |
| swing in 3 us at code 32 (V) | 0.479 | 0.484 | 0.456 | 0.487 |
| chop error (%) | -2.93 | -2.81 | -2.47 | -2.86 |
| unchopped error (%) | +0.09 | +0.03 | -0.11 | +0.73 |
| level error (%) | -0.11 | +0.54 | +0.41 | -0.10 |
| leak error (%) | -0.21 | -0.31 | -0.51 | -0.34 |
| out during reset above the vr tap (mV) | 0.64 | 0.20 | -0.28 | 0.44 |

A run takes about 45 s on one thread. From the code 32 swing against vth - vr, the search
should end near code 25 at tt, 33 at slow_cold, 45 at slow_hot and 15 at fast_cold.

Mismatch, ten samples at tt, the same deck run by hand with the kit's mismatch switch on and
seeds 1 to 10:

| figure | mean | sigma | range |
|---|---|---|---|
| chop error (%) | -2.96 | 0.14 | -3.22 to -2.78 |
| unchopped error (%) | +0.96 | 2.25 | -2.75 to +4.75 |
| level error (%) | -0.14 | 0.04 | -0.20 to -0.07 |
| leak error (%) | -0.21 | 0.00 | -0.22 to -0.20 |
| out during reset above the vr tap (mV) | 2.4 | 5.2 | -4.4 to +13.8 |

Chopping takes the unit's offset from 2.25% sigma of vth - vr to 0.14%, and the level buffer's
offset, which reaches 13.8 mV at the reset level, leaves 0.04% sigma at the comparator. The
systematic chop, level and leak errors are taken up when Crep is centred at tt. Their spread
over the corners (0.46%, 0.65% and 0.30%) remains.

## Open points

- The large-signal gm at vs = 0.15 V departs from the small-signal gm by up to 3.95% at
  code 0 and 19% at slow_cold, code 63, against the 0.5% of the project row
  `replica_transconductance` (see the note on the output range).
- With the string's levels, the swing leaves the unit's cascoded range at the slow corners,
  and gm ro at the high codes is far under 3000 (same note).
- The level buffer is near the top of its input range at slow_cold, where vth is 1.01 V at
  1.62 V, and gives +0.58% there.
- The chop edge costs 2.5 to 2.9% of vth - vr (see the note on the chop edge).
