# CSA decay constant over corners

## Symptom

With the reset made of one `pfet_01v8_lvt` (W = 0.42 um, L = 16 um) and a gate diode of a
different shape (W = 10 um, L = 1 um) carrying 10 nA, the decay constant was 85 us at tt but
202 us at slow_cold and 185 us at slow_hot, over the 180 us limit.

## Cause

In weak inversion the reset resistance is UT over the reset device's saturated current, and
that current is the diode current scaled by the ratio of the two devices. With different widths
and lengths the two devices have different threshold shifts at each corner, so the ratio moved
by more than a factor of two.

## Fix

Both are now built from one unit (`pfet_01v8_lvt`, W = 1 um, L = 1 um): 14 units in parallel for
the diode and 13 in series for the reset. At VDS near zero no unit of the stack has body
bias, so the ratio is fixed by the counts. The decay constant is now 96 us at tt and 78 to
137 us over the other corners. Cf and the temperature dependence of UT make up most of what
remains.
