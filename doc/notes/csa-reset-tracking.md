# CSA reset at fast and hot

## Symptom

At the crossing ff, 85 C, 1.62 V the CSA decay constant was 20.5 us with high passives and
16.9 us with low passives, against the specification's 45 to 180 us. The four locked corners
gave 77.6 to 137 us. Both figures are from the `csa` bench on the schematic at commit c709eee,
run through a scratch configuration that holds the crossing corners.

## Cause

The reset is a stack of `pfet_01v8_lvt` units at VDS near zero, so its conductance is the
forward weak-inversion current of one unit over UT. The gate was set by 14 units of the same
device wired as diodes and carrying irst/10. Such a replica gives the forward current only when
it is saturated, which in weak inversion takes a VSD of about 4 UT, and a diode has VSD = VSG.

One unit (W = 1 um, L = 1 um) at 0.71 nA needs a VSG of 161 mV at tt and 316 mV at slow_cold,
but only 10 mV at ff and 85 C (operating point of one diode, schematic). At that corner the
diodes ran at 0.3 UT and carried about a quarter of their forward current, so the gate was set
too far below X and each reset unit conducted 76 nS against 15 nS at tt. Note that the same
unit carries about 0.75 nA there with VSG = 0, so a correct bias must be able to lift the gate
above X.

Denser diodes do not help. The unit's VSG spreads by about 0.3 V over corners while X sits at
the input VGS (0.37 to 0.49 V), so a diode dense enough to saturate at ff and 85 C leaves no
headroom for the irst sink at ss and 0 C.

## Fix

- The 14 replica units keep their sources and wells on X and their gates on rgate, but their
  drains go to a separate node, rdrain. MCG, a wide LVT NMOS with its gate on X, holds rdrain
  one low-density VGS below X, so every replica unit has at least 0.15 V of VSD and stays
  saturated at every corner.
- Two irst/10 units sink 20 nA from rdrain, and a PMOS mirror (MPRD, MPRU) sources irst/10 into
  rgate, which MCG passes on to rdrain. The replica therefore carries the difference, 10 nA,
  and the loop puts rgate wherever that needs, 83 mV above X at ff and 85 C.
- The loop's dominant pole is rgate (high impedance, with CC and the gates on it), and the
  source of MCG is the fast node. After a 1 fC step (12 mV on X) the reset's VSG, X minus
  rgate, stays within 1.2 mV of its 145 mV rest value (tt).
- The replica current per unit fell from 0.67 to 0.55 nA at tt, so the decay rose to 148 us
  with 13 series units. The stack now has 9 units, which puts tt near 90 us.
- MCG first had its gate on vrep, a fixed level. The replica's VSD then grew with X, DIBL
  raised its current, and the loop weakened the reset while X was high. After 60 fC X returned
  at 0.29 V/ms at tt, against 0.68 V/ms for the first cut (scratch 1.5 ms transient). With the
  gate on X the replica's VSD stays fixed and the return is 0.56 V/ms. This costs about 1 dB of open-loop
  gain, because the two rdrain sink units now follow X and their output conductance loads it.

The decay now follows UT/irst times Cf, and the spread over every locked and crossing corner
is 1.5:1.

## Results

`csa` bench (1 fC, 5 pF), schematic, commit 79292a8, through the scratch crossing configuration.

| corner | decay_us | X step, mV/fC |
|---|---|---|
| tt | 87.7 | 11.99 |
| slow_hot | 95.5 | 10.55 |
| slow_cold | 104.1 | 10.56 |
| fast_cold | 81.9 | 13.74 |
| ss, 0 C, 1.62 V, low passives | 82.0 | 13.74 |
| ff, 85 C, 1.62 V, high passives | 88.8 | 10.53 |
| ff, 85 C, 1.62 V, low passives | 70.4 | 13.63 |
| ff, 0 C, 1.98 V, high passives | 103.7 | 10.55 |
| ss, 85 C, 1.62 V, low passives | 75.6 | 13.71 |
