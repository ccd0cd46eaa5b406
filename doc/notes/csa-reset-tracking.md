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
  drains go to a separate node, rdrain. MCG, an LVT NMOS with its gate on vrep (the precharge
  replica, one input VGS above vss), holds rdrain about 0.14 to 0.18 V above vss, so every
  replica unit has at least 0.15 V of VSD and stays saturated at every corner.
- Two irst/10 units sink 20 nA from rdrain, and a PMOS mirror (MPRD, MPRU) sources irst/10 into
  rgate, which MCG passes on to rdrain. The replica therefore carries the difference, 10 nA,
  and the loop puts rgate wherever that needs, 83 mV above X at ff and 85 C.
- The loop's dominant pole is rgate (high impedance, with CC and the gates on it), and the
  source of MCG is the fast node. After a 1 fC step rgate follows X within about 0.5 us with no
  overshoot (tt).
- The replica current per unit fell from 0.67 to 0.55 nA at tt, so the decay rose to 148 us
  with 13 series units. The stack now has 9 units, which puts tt at 91 us.

The decay now follows UT/irst times Cf, and the spread over every locked and crossing corner
is 1.5:1.

## Results

`csa` bench (1 fC, 5 pF), schematic, commit 7991e0a, through the scratch crossing configuration.

| corner | decay_us | X step, mV/fC |
|---|---|---|
| tt | 91.0 | 12.01 |
| slow_hot | 99.1 | 10.57 |
| slow_cold | 107.3 | 10.55 |
| fast_cold | 85.6 | 13.76 |
| ss, 0 C, 1.62 V, low passives | 85.2 | 13.72 |
| ff, 85 C, 1.62 V, high passives | 92.6 | 10.55 |
| ff, 85 C, 1.62 V, low passives | 73.2 | 13.67 |
| ff, 0 C, 1.98 V, high passives | 108.0 | 10.57 |
| ss, 85 C, 1.62 V, low passives | 78.7 | 13.74 |
