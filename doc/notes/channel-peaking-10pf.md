# Channel: peaking time with a 10 pF detector

## Symptom

With a 10 pF detector the main bench misses the peaking-time window at fast_cold (all three
pulses, 1.95 to 1.97 us before the last Crep change) and at slow_hot for 60 fC. At 5 pF the
same corners pass.

## Cause

The CSA's closed-loop rise slows with the larger input capacitance, and the replica cannot
see it, so the calibrated channel peaks about 3.5% later at 10 pF than at 5 pF (main bench
at cdet = 5p and 10p, schematic). Large pulses add a little more through the ladder's
large-signal slowing.

## Fix

Not fixed. The row main_function_10p stands in `signoff/pending`. The binding peaking-time
row is stated at 5 pF and is met there at every corner.
