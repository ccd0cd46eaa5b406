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

Crep is eight `cap_mim_m3_1` plates of 23.5 um, 9.0 pF in all. It follows from
gm vs N T / Crep = vth - vr with the unit's gm at code 24 at tt (8.71 uS), vs = 0.15 V,
N T = 3 us and vth - vr = 0.44 V, plus the unit's 1.2% large-signal excess at vs = 0.15 V.
The ratio to the shaper's C_unit is to be centred from a channel run at tt.

## Level buffer

A two-stage follower (PMOS LVT pair on about four times irep, NMOS common source on about
eight times irep, Miller capacitor with a nulling resistor) drives the node `level`. An input
select switches its gate between vr (rst high) and vth (rst low). The reset switch (NMOS
4/0.15) connects out to `level` while rst is high, and a transmission gate connects ref to
`level` while rst is low. The select follows rst through a second, slow inverter, so the reset
switch is open before the buffer starts moving toward vth.

All of it follows irep, so the replica draws nothing when the DAC's `enable` is low.

## Results

Schematic, replica testbench (`benches/replica.sp`), commit 7c7f285. The gm figures are taken
with out held at 0.69 V, inputs on 0.55 V, and the leak between out = 0.47 and 0.69 V. The
transient is at code 32, with the vsp and vsn taps through 40 kOhm. The chop error compares
the chopped swing with the offset-free swing, the mean of upward and downward unchopped runs
in both chop states. The level error is the swing from the reset level to ref against
vth - vr at the pins. The leak error compares the unchopped upward swing with the slope at
mid-swing times 3 us.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| gm at codes 0, 24, 32, 63 (uS) | 5.34, 8.71, 9.57, 12.37 | 5.29, 8.87, 9.79, 12.84 | 4.81, 7.89, 8.66, 11.18 | 5.76, 9.33, 10.23, 13.14 |
| large over small-signal gm, worst code (%) | 2.34 (code 0) | 1.95 (code 0) | 2.07 (code 63) | 11.96 (code 0) |
| gm ro, worst code | 72 (code 63) | 47 (code 63) | 12 (code 63) | 715 (code 63) |
| gm ro at code 24 | 1397 | 897 | 96 | 2244 |
| swing in 3 us at code 32 (V) | 0.484 | 0.396 | 0.352 | 0.644 |
| chop error (%) | -0.106 | -0.166 | +0.054 | -0.072 |
| unchopped error (%) | +0.076 | +0.050 | +0.201 | +0.144 |
| level error (%) | -0.122 | +0.035 | +0.205 | -0.115 |
| leak error (%) | -0.199 | -0.185 | -0.102 | -0.187 |
| out during reset above the vr tap (mV) | 0.64 | 0.36 | -0.61 | 0.63 |

The bench's levels scale with vdd/1.8, so vs is 0.135 V at 1.62 V and 0.165 V at 1.98 V.

Mismatch, ten samples at tt, the same deck run by hand with the kit's mismatch switch on and seeds 1 to 10:

| figure | mean | sigma | range |
|---|---|---|---|
| chop error (%) | -0.128 | 0.087 | -0.266 to +0.015 |
| unchopped error (%) | -0.296 | 2.09 | -3.20 to +3.96 |
| level error (%) | -0.134 | 0.028 | -0.179 to -0.096 |
| out during reset above the vr tap (mV) | 1.2 | 4.6 | -6.8 to +8.7 |

Chopping takes the unit's offset from about 2.09% sigma of the swing to
0.087%, and the level buffer's offset, which reaches 8.7 mV at the reset level,
leaves 0.028% sigma at the comparator. The systematic chop and level errors are taken
up when Crep is centred at tt. Their spread over the corners (-0.17 to +0.21%) remains.

## Open points

- The large-signal gm at vs = 0.15 V departs from the small-signal gm by 1.1 to 2.3% over
  codes and corners, and by 12% at fast_cold, code 0, against the 0.5% of the project row
  `replica_transconductance` (see the note on the output range).
- At vr = 0.47 V the unit's output is below its cascoded range, so gm ro at the start of the
  swing is far under 3000 (same note).
