# Replica swing below the unit's output range

## Symptom

With the levels of the new bias string (vr = 0.47 V, vth = 0.91 V at 1.8 V) the merged unit
misses the replica's leak and linearity rows (replica testbench, commit 7c7f285, schematic):

- gm ro between out = 0.47 and 0.69 V is 1397 at tt and 96 at slow_hot at code 24, and falls
  to 12 at slow_hot, code 63, against the 3000 of the plan.
- The large-signal gm at vs = 0.15 V is 1.1 to 2.3% above the small-signal gm over the codes
  and corners, and 12% at fast_cold, code 0, against the 0.5% of `replica_transconductance`.

## Cause

The unit's NMOS sinks and cascodes need about 0.6 V at out. A sweep of out with the replica's
gm copy (same commit, vs = 0) gave these ranges of gm ro of at least 2000:

| corner | code 13 | code 24 | code 45 |
|---|---|---|---|
| tt | 0.60 to 1.30 V | 0.65 to 1.25 V | 0.70 to 1.15 V |
| slow_cold | 0.60 to 1.10 V | 0.60 to 1.10 V | 0.65 to 1.00 V |
| slow_hot | 0.65 to 1.05 V | 0.70 to 1.00 V | 0.80 to 0.90 V |

At out = 0.45 V gm ro is 11 to 1093 over the same cases. The swing starts well below that range
at every corner, and slow_hot, where the search should end near code 45, has almost no range
at 1.62 V. The linearity figure is the unit's own at vs = 0.15 V, which is expansive.

## Effect

The integration is hurt less than the small-signal figure suggests, because out leaves the
bottom of its range within the first part of the window. The unchopped upward swing is 0.10 to
0.20% short of the mid-swing slope times 3 us at code 32 over the four corners, and this part
is taken up with Crep at tt. The large-signal excess is not. At the codes where each corner
should trip it is 0.21% at fast_cold (code 13), 1.21% at tt (code 24), 1.34% at slow_cold
(code 32) and 1.97% at slow_hot (code 45), so the search sets the ladder's small-signal gm
apart by 1.8% over the corners (same bench and commit, codes 13 and 45 from a copy of its deck).

## Fix

Not fixed here, since the levels come from the bias block and the linearity from the unit.
Raising vr to about 0.6 V and vth with it would keep the swing inside the unit's range at tt
and slow_cold, but at slow_hot the range at code 45 is only 0.1 V, and a vth near 1.04 V puts
the level buffer's input near the top of its own range at 1.62 V: a trial with vr = 0.60 V and
vth = 1.04 V gave a level error of +0.56% at slow_hot (against +0.21% with the present levels).
A unit with more headroom at 1.62 V, or a smaller vs with a smaller Crep, are the other ways.
