# Replica testbench on the bias block's levels

## Bench

The replica testbench used to drive vs = 0.15 V and taps scaled from a poly resistor, while
the channel drives 66 to 91 mV from the string that hangs from the fold-stack replica. It now
holds two channels' worth of bias: each replica gets its own `bias` block, held in its preset
as during the search, and its own DAC, whose iu comes from that bias block and whose itune
line carries a `pfet_01v8_lvt` 12/20 diode (the shaper's ib diode) and the bias block's
`itune` port, as in the channel.

- The gm copy's inputs sit at the middle of vsp and vsn and differ by vdiff. Its output is
  held at the middle of vr and vth. Large-signal gm is taken at the vs that the string gives
  at that corner, small-signal gm over +-2 mV, at codes 0, 32 and 63.
- The integrating copy takes vsp, vsn, vr and vth straight from its bias block's pins and
  integrates at code 32 with one chop edge, as before.

The bench takes about 25 s on one thread.

## Results

Schematic, `signoff sim signoff/cocara.toml replica` at each corner, with the merged unit's
chopped twin in the replica and the fold-stack references.

| corner | vs, mV | vr, V | vth, V | gm error, codes 0 / 32 / 63 | gm ro, worst |
|---|---|---|---|---|---|
| tt | 77.5 | 0.512 | 0.737 | 0.73 / 0.73 / 0.93% | 2035 (code 63) |
| fast_cold | 65.6 | 0.493 | 0.684 | 0.56 / 0.58 / 0.75% | 2397 (code 63) |
| slow_hot | 90.7 | 0.522 | 0.786 | 0.65 / 1.06 / 0.64% | 424 (code 63) |
| slow_cold | 86.6 | 0.548 | 0.800 | 1.21 / 0.68 / 4.25% | 1270 (code 63) |

The row `replica_transconductance` (0.5%) is missed at every corner, 0.75 to 4.25% against 3.4
to 16.8% at the old drive. The error at tt and fast_cold was not taken apart; it has the sign
and size of the unit's own expansion over +-40 mV, which the trial of the unit put at 0.9% over
+-0.1 V. At slow_cold and code 63 the replica's inputs rest at the string's level, which stands
on the fixed-current copy of the fold stack and does not rise with the code, while the pair's
VSG grows with ib.
