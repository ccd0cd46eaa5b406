# Bias generator

`bias` takes the 1 uA reference into an NMOS diode and copies it with cascoded mirrors. The
reference voltages come from one `res_high_po` string (W = 1.41 um) fed by a 2 uA copy of iref,
so they follow iref and the sheet resistance, not vdd. Only their differences and ratios are
meant to be used. Nothing in the block is self-biased, so it needs no start-up circuit.

## Ports

| port | direction | tt, 1.8 V |
|---|---|---|
| iref | 1 uA into bias (NMOS diode, about 0.7 V) | |
| ib_csa | sourced into the csa | 1.94 uA |
| irst | sourced into the csa | 97.8 nA |
| iu | sourced into the dac | 49.1 nA |
| vcm | fold-stack replica behind a pseudo-resistor filter, gates only | 0.617 V at code 25 |
| va | same replica, through a follower | 0.470 V at code 25 |
| vsp, vsn, vr, vth | string taps, hung from a second replica on a fixed current | 0.634, 0.556, 0.512, 0.738 V |
| rst | preset, active high, full swing | shorts the vcm and va filters |
| itune | gate line of the shaper's ib diode | two legs of the replica |
| vdd, vss | supply | |

## Circuit

- The iref diode and three copies (`nfet_01v8` W = 2, L = 4) each have an LVT cascode with its
  gate on iref, so the copies and the diode run at the same drain voltage.
- The 1 uA PMOS units (`pfet_01v8` W = 8, L = 2) give ib_csa (2 units), the string (2 units),
  and the va and vcm dividers (1 unit each).
  The 50 nA units (W = 1, L = 4, 20 in the diode) give iu (1 unit) and irst (2 units).
- Every output has a PMOS cascode. Its gate is 0.19 V below a unit diode, set by 1 uA in a
  200 um `res_high_po`.
- The string runs from vth down through vsp, a middle tap, vsn, vr and a bottom tap to vss.
  Its lengths are set for the 1.94 uA that the mirror delivers at tt, so that vs = vsp - vsn is
  75 mV and vth - vr is 0.22 V there. It feeds the replica alone.
- va and vcm each come from a divider of their own, with twice the string's resistance below
  the matching tap at half its current, so that they follow the sheet resistance as the taps
  do. The shaper's preset of A and the units' gates on vcm used to kick the string at
  start-up and corrupt the first trials of the search.
- vcm and va now come from the fold-stack replica (see the note on it), which
  replaces the two dividers and the string's old feed. The Results below are from before it.

## Results

Schematic, scratch operating point with the csa and an NMOS diode as the dac load, commit
26b150c, before the string was halved and va and vcm got their own dividers. Those changes
keep the ratios and halve vs and vth - vr; the table was not rerun on them.

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| vcm, V | 0.550 | 0.643 | 0.613 | 0.464 |
| va, V | 0.410 | 0.480 | 0.457 | 0.346 |
| vsp - vsn, mV | 149.9 | 175.4 | 167.3 | 126.6 |
| vth - vr, mV | 439.7 | 514.6 | 490.7 | 371.4 |
| (vsp - vsn)/(vth - vr) | 0.3409 | 0.3409 | 0.3409 | 0.3409 |
| (vcm - vr)/(vth - vr) | 0.1818 | 0.1817 | 0.1818 | 0.1818 |

Note that the absolute taps follow the sheet resistance, so vcm spans 0.46 to 0.64 V over the
locked corners while the ratios hold to 0.02%. A unit that needs vcm within a narrower window
would need a string current that follows the inverse of the sheet resistance.
