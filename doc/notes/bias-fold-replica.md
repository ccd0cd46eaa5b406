# vcm and va from a replica of the fold stack

## Design

vcm and va are now taken from a replica of the unit's folding sink, so that the rest level of
the ladder (va, where V1 and V2 rest) follows the bottom of the unit's stack over process,
temperature and code. The replica runs on the calibrated leg current: two `pfet_01v8_lvt`
legs (MLG, MLC) hang on `itune`, the gate line of the shaper's ib diode, like every shaper leg.

- MSD and RSD copy the unit's ib diode with its degeneration resistor, which gives the sink gate.
- MSR and RSR are one sink finger and its resistor, gated like the unit's sinks.
- MLC, MCB and RCB copy the unit's ncas generator (MPNC at 1.5/3.625 of a leg, MNCD, RC), and
  MCR is a cascode at the unit's current density. MCR's source, the node `fold`, therefore sits
  where the unit's fold nodes sit.
- An LVT diode (MDS, 16/0.5 um) stands one VGS above `fold`. A `res_high_po` divider across it
  gives vcm at 0.90 and va at 0.55 of that VGS, so vcm - va is a ratio of resistors times a VGS
  and does not follow the sheet resistance.
- The calibration string (R0 to R3) hangs from a second copy of the same replica on 1 uA in
  and 1 uA out (MPT0, MNR), so vs and vth - vr keep their old ratio (78 mV and 226 mV at tt).
  The second copy runs on a fixed 0.6 uA (12 units of 50 nA, near the tt leg) instead of the
  leg current, so the taps follow process and temperature as vcm does but stand still while
  the search changes the code.
- va leaves through an NMOS follower (MF), whose VGS is cancelled by a matched diode (MFD) ahead
  of the filter. The shaper's A-bias diodes draw about 1 nA from va at all times, which a
  pseudo-resistor alone could not carry without a drop of some hundred millivolts.
- vcm and the follower's gate are each filtered by a PMOS pseudo-resistor (two diode-connected
  `pfet_01v8` 1/4 um in series) into 5.4 pF of MIM. The pseudo-resistor was not characterised
  on its own. A `pfet_01v8_lvt` switch on `rstb` shorts each pseudo-resistor during the
  preset, with a half-size dummy on `rst`. The switches and the pseudo-resistors have their
  wells on the driven side, so every junction on a filtered node leaks toward its own source.

The replica copies the merged unit that the shaper uses today: its sink finger (W = 5.6 um,
L = 8 um) on 120 um of `res_high_po`, and its ncas generator (MNCD 0.6/20 um on 120 um). Its
resistors must follow the unit's own lengths whenever the unit changes.

## Results

Schematic, scratch operating point of `bias` alone with rst high and itune set by a
`pfet_01v8_lvt` 12/20 diode carrying iu (13.5 + code), iu = 16.67 nA, at the codes that the
channel's search reached in the main bench of the same netlists. The poly string's vcm is the
block's level before the replica.

| corner, code | fold, V | vcm, V | poly string's vcm, V | va, V | vcm - va, mV | vs, mV | vth - vr, mV |
|---|---|---|---|---|---|---|---|
| tt, 25 | 0.232 | 0.617 | 0.550 | 0.470 | 147 | 77.6 | 225.8 |
| fast_cold, 13 | 0.173 | 0.547 | 0.464 | 0.407 | 140 | 65.7 | 191.1 |
| slow_hot, 44 | 0.338 | 0.715 | 0.643 | 0.565 | 150 | 90.7 | 264.1 |
| slow_cold, 34 | 0.263 | 0.695 | 0.613 | 0.525 | 169 | 86.7 | 252.1 |

vcm stands 0.37 to 0.43 V above `fold`. Against the poly string it rises by 67 to 83 mV, which
gives the merged unit's output cascodes the room that they lacked at slow_hot (37 mV short at
0.643 V in the design review's trial of the quiet unit) and its gm ro at fast_cold. The bias
block draws about 4 uA more than before.

## Failures met

- A string fed from iref and hung from `fold` (vcm = fold + 0.38 V of poly) gave 0.51 V at
  fast_cold and 0.92 V at slow_hot in the same deck, because its drop follows the sheet
  resistance (0.85 to 1.17 of tt). T4's window needs about 0.37 V above `fold` at every corner.
- A cascode replica biased from a 1/16-strength diode (the usual low-voltage cascode bias) put
  `fold` 0.20 V above the resistor at tt and 0.29 V at slow_hot. It did not see the unit's own
  ncas choice, and T4's limits were then missed by 55 to 116 mV. Copying the ncas generator
  fixed the spread.
- With the string hung from vcm itself, the search ended at code 56 at slow_hot instead of 44
  (calibration deck of the noise bench, schematic). The leg current settles for several
  microseconds after each code step, so vr and vth moved by up to 80 mV within an integration
  window, and the first trials needed 0.34 V of swing instead of 0.26 V. The string now hangs
  from the fixed-current copy, and the taps held within 3 mV over every window (code 44).
- With NMOS switches (and a transmission gate on the follower's gate), the noise bench's
  operating point put vcm at 0.085 V at slow_hot, and the noise came out at 110 e- with the
  CSA input at 1.4 e-, since the ladder's DC levels were wrong. The junction conductance that
  the simulator places across every junction (1e-12 S) pulled the filtered nodes toward vss
  through the switches' drains, against a pseudo-resistor of several teraohm. With the wells
  of every device on a filtered node tied to the driven side, the operating point with `rst`
  low gives vcm equal to its replica level at all four corners.
- A single LVT diode for the whole 0.38 V is not available: 4/1 um gave 0.46 V and 16/0.5 um
  0.43 V, hence the divider.

## Channel runs

Schematic, `signoff run signoff/cocara.toml --only spec` of the merged unit and shaper with this
block, at 5 pF unless stated.

| corner | code | start-up, us | peaking time, us | gain at 1 / 10 / 60 fC, mV/fC |
|---|---|---|---|---|
| tt | 25 | 33.3 | 1.791 | 3.213 / 3.245 / 3.277 |
| fast_cold | 13 | 30.8 | 1.825 | 3.682 / 3.744 / 3.771 |
| slow_hot | 44 | 32.4 | 1.772 | 2.836 / 2.842 / 2.851 |
| slow_cold | 34 | 30.8 | 1.748 | 2.842 / 2.850 / 2.870 |

At 10 pF the peaking time runs from 1.783 to 1.861 us and start-up from 30.8 to 32.8 us. Power
at tt is 290.1 uW (288 uW with the poly string). The noise bench at slow_hot gives the group
"bias block, vcm and va" 44.7 e- of 877.5 e-, against 551 e- of 1041 e- with the poly string
and its 2.4 kHz filter. The ten mismatch samples at tt peak from 1.698 to 1.797 us.

The replica testbench still drives its own levels and was not rerun with the block's taps.
