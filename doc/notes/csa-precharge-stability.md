# CSA loop with the precharge closed

While `pre` is high, the switches MPRE and MPX tie in and X to vrep, the drain of the input
replica. The amplifier then closes on its own input through the replica, whose 1/gm (about
10 kOhm) sets a loop gain of gm1 times 10 kOhm, near 19 dB.

## Symptom

The `stab` bench breaks the CSA loop with two copies of the csa, one forced at in and one
forced at X. With the precharge closed it found no unity-gain crossing at all: the loop gain
read -27 dB at 10 Hz and never rose above -6 dB (tt, 2 pF, schematic).

## Cause

The switches are about 300 Ohm each, so the feedback path from X to in is low-ohmic in both
directions. Forcing in also drives X through the two switches, and the copy that should give
the forward gain mostly gives that feedthrough. The two-copy break is only valid when the
feedback network barely loads the amplifier's input.

The true loop has its dominant pole at X and vrep (10 kOhm with about 0.4 pF) and the input
node held low-ohmic by the switch, so at 2 pF it would cross near the fold and X poles. We
had no valid figure for it.

## Fix

- A 100 kOhm `res_high_po` (RPRE) now sits between MPRE and vrep. The dominant pole of the
  precharge loop moves to in, 100 kOhm times the detector and the input gate, and the X side
  stays fast. The two-copy break is then valid within a few degrees: forcing in loads X with
  about 9 kOhm instead of 10 kOhm, so the loop gain reads about 9% low.
- At 10 pF, in is within 40 uV of vrep and X within 0.2 uV at the end of a 1.5 us precharge
  (scratch start-up deck, tt, slow_hot, slow_cold and fast_cold). The DC error is the input
  leakage times 100 kOhm, under a microvolt.

The stab bench had a second fault of its own. Its copies kept their DC point through 1e9 H
inductors from X to in. In the precharge copy a DC current of 350 nA flowed through them,
and the shaper transient later in the same deck stopped with "timestep too small" (at 4 us at
tt, at 56 ps at slow_cold). The copies now take their DC point from the csa's own reset, or
from the precharge switches, and the inductors are gone.

## Results

`stab` bench, schematic, commit 79292a8, CSA biased from `bias`, X loaded by Ca (0.40 pF)
into Cb (0.63 pF).

| corner | csa_precharge_pm_deg, 2 pF | 10 pF |
|---|---|---|
| tt | 97.4 | 98.3 |
| slow_hot | 97.2 | 98.2 |
| slow_cold | 99.7 | 99.1 |
| fast_cold | 96.8 | 98.1 |
