# Replica integrator

The replica is one chopped unit (`ota_chop`) that integrates vs = vsp - vsn onto Crep,
starting from vr, for the six clock periods of each search step. The unit runs unchopped for
the first three periods and chopped for the last three, so its offset charge of the first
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

The DAC draws irep out of four diodes (`pfet_01v8_lvt`, W = 8 um, L = 4 um), and one leg of the
same device feeds the unit's ib, so the unit runs at irep/4 (0.62 uA at code 24, tt). This
ratio and device must be the shaper's own. The shaper on this branch still has its first-cut
mirror, so the replica follows the 1:4 ratio that the unit was designed for, and the two must
be checked again when the shaper is rebuilt on the new unit.

## Crep

Crep is eight `cap_mim_m3_1` plates of 22.55 um, 8.3 pF in all. It follows from
gm vs N T / Crep = vth - vr with the unit's gm at code 24 at tt (8.25 uS), vs = 0.15 V,
N T = 3 us and vth - vr = 0.44 V, with the unit's 0.7% large-signal excess at vs = 0.15 V and
the 2.6% that each chop edge costs (see the note on the chop edge). The ratio to the shaper's
C_unit is to be centred from a channel run at tt.

## Level buffer

A two-stage follower (PMOS LVT pair on about four times irep, NMOS common source on about
eight times irep, Miller capacitor with a nulling resistor) drives the node `level`. An input
select switches its gate between vr (rst high) and vth (rst low). The reset switch (NMOS
4/0.15) connects out to `level` while rst is high, and a transmission gate connects ref to
`level` while rst is low. The select follows rst through a second, slow inverter, so the reset
switch is open before the buffer starts moving toward vth.

All of it follows irep, so the replica draws nothing when the DAC's `enable` is low.

## Results

Schematic, replica testbench (`benches/replica.sp`), commit 99fb700, with the unit of
`ota.sch` as merged at that commit. The gm figures are taken with out held at 0.69 V, inputs
on 0.55 V, and the leak between out = 0.47 and 0.69 V. The transient is at code 32, with the
vsp and vsn taps through 40 kOhm. The chop error compares the chopped swing with the
offset-free swing, the mean of upward and downward unchopped runs in both chop states. The
level error is the swing from the reset level to ref against vth - vr at the pins. The leak
error compares the unchopped upward swing with the slope at mid-swing times 3 us.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| gm at codes 0, 24, 32, 63 (uS) | 4.93, 8.25, 9.08, 11.83 | 4.89, 8.38, 9.28, 11.98 | 4.42, 7.47, 8.24, 10.66 | 5.31, 8.81, 9.68, 12.55 |
| large over small-signal gm at codes 0, 24, 32, 63 (%) | 3.26, 0.67, 0.98, 1.45 | 3.59, 0.49, 0.79, 18.2 | 2.38, 1.13, 1.39, 6.59 | 3.95, 0.45, 0.77, 1.36 |
| gm ro at codes 0, 24, 32, 63 | 5581, 4598, 4131, 1061 | 5102, 3733, 2938, 465 | 4588, 2120, 1086, 87 | 6301, 5129, 4935, 3146 |
| swing in 3 us at code 32 (V) | 0.484 | 0.395 | 0.353 | 0.641 |
| chop error (%) | -2.56 | -2.69 | -2.46 | -2.54 |
| unchopped error (%) | +0.09 | +0.00 | +0.05 | +0.22 |
| level error (%) | -0.13 | +0.05 | +0.12 | -0.11 |
| leak error (%) | -0.18 | -0.17 | -0.33 | -0.19 |
| out during reset above the vr tap (mV) | 0.68 | 0.32 | -0.27 | 0.60 |
| run time, one thread | 43 s | 40 s | not timed | not timed |

The bench's levels scale with vdd/1.8, so vs is 0.135 V at 1.62 V and 0.165 V at 1.98 V.
From the code 32 swing against vth - vr, the search should end near code 24 at tt, 32 at
slow_cold, 44 at slow_hot and 14 at fast_cold. A copy of the deck at those codes gave a
large-signal excess of 0.67, 0.79, 1.55 and 0.28%.

Mismatch, ten samples at tt, the same deck run by hand with the kit's mismatch switch on and
seeds 1 to 10:

| figure | mean | sigma | range |
|---|---|---|---|
| chop error (%) | MM_CHOP_MEAN | MM_CHOP_SIGMA | MM_CHOP_RANGE |
| unchopped error (%) | MM_PLAIN_MEAN | MM_PLAIN_SIGMA | MM_PLAIN_RANGE |
| level error (%) | MM_LEVEL_MEAN | MM_LEVEL_SIGMA | MM_LEVEL_RANGE |
| out during reset above the vr tap (mV) | MM_RESET_MEAN | MM_RESET_SIGMA | MM_RESET_RANGE |

Chopping takes the unit's offset from MM_PLAIN_SIGMA% sigma of the swing to MM_CHOP_SIGMA%,
and the level buffer's offset, which reaches MM_RESET_MAX mV at the reset level, leaves
MM_LEVEL_SIGMA% sigma at the comparator. The systematic chop and level errors are taken up
when Crep is centred at tt. Their spread over the corners (0.23% and 0.25%) remains.

## Open points

- The large-signal gm at vs = 0.15 V departs from the small-signal gm by 0.3 to 1.6% at the
  codes where the corners trip, so the trimmed small-signal gm differs by 1.3% over the
  corners, against the 0.5% of the project row `replica_transconductance` (see the note on
  the output range).
- At vr = 0.47 V the unit's output is below its cascoded range at the high codes, so gm ro at
  the start of the swing is under 3000 there (same note).
- The chop edge costs 2.6% of the swing (see the note on the chop edge).
