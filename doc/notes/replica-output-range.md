# Replica swing outside the unit's output range

## Symptom

With the levels of the bias string (vr = 0.47 V, vth = 0.91 V and vcm = 0.55 V at tt) the merged
unit misses the replica's leak and linearity figures at the slow corners (replica testbench,
commit 3e2009a, schematic):

- gm ro between vr and mid-swing falls to 465 at slow_cold and 53 at slow_hot at code 63, and
  is 1561 at slow_hot, code 32, against the 3000 of the plan.
- The large-signal gm at vs = 0.15 V departs from the small-signal gm by up to 3.95% at code 0
  and by 19% at slow_cold, code 63, against the 0.5% of `replica_transconductance`.
- The leak error grows from -0.21% of vth - vr at tt to -0.55% at slow_hot.

## Cause

The string is fed by a copy of iref, so its taps follow the sheet resistance of `res_high_po`:
at slow_hot they sit 16.7% above their tt values (vr = 0.55 V, vth = 1.06 V at 1.62 V). The
unit's cascoded output, on the other hand, narrows at 1.62 V. A sweep of out with the replica's
gm copy (commit 99fb700, inputs at 0.55 V times vdd/1.8, vs = 0) gave these ranges of gm ro of
at least 3000:

| corner | code 14 | code 24 | code 44 |
|---|---|---|---|
| tt | 0.50 to 1.05 V | 0.50 to 1.00 V | 0.60 to 0.85 V |
| slow_cold | 0.45 to 0.90 V | 0.50 to 0.85 V | 0.55 to 0.75 V |
| slow_hot | 0.50 to 0.80 V | 0.55 to 0.75 V | none (2374 at best, near 0.6 V) |

At slow_hot, where the search should end near code 45, the swing from 0.55 to 1.06 V lies
mostly above that range.

## Effect

The leak is paid where out is outside the range, so it grows at the slow corners: -0.39% at
slow_cold and -0.55% at slow_hot, against -0.21% at tt. At the codes where the corners should
trip, the large-signal excess is 0.27% at fast_cold (code 14), 0.67% at tt (code 24), 0.75% at
slow_cold (code 32) and 1.22% at slow_hot (code 45), codes 14 and 45 from a copy of the same
deck. The search sets the ladder's small-signal gm by these amounts, so they spread the peaking
time over the corners by about 1%.

## Fix

Not fixed here, since the levels come from the bias block and the range from the unit. The
swing should sit in about 0.5 to 0.8 V at 1.62 V whatever the sheet resistance, which needs a
string current that falls with rising resistance (or taps referred to vcm), and a unit with more
headroom at slow_hot. A smaller vth also keeps the level buffer inside its input range, which
gives +0.58% of level error at slow_cold with vth at 1.01 V.
