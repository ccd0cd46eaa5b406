# Replica testbench slow in the hsa mode

## Symptom

The replica testbench took 2 min 15 s at tt on one thread. Run by hand without the
compatibility mode, the first DC sweep took 2 s. With `set ngbehavior=hsa` in `.spiceinit`, as
signoff runs it, every point of a 78-point sweep started dynamic gmin stepping, and the sweep
needed 64449 iterations against 1004.

## Cause

Not found. The DAC and two replicas converge from scratch at each point in that mode, instead
of from the previous point.

## Fix

The testbench takes the figures from the few points that it needs (three for the small-signal
gm, one at vs = 0.15 V, one at each end of the leak range) instead of a fine sweep. It now runs
in 27 s at tt, with six short transients.
