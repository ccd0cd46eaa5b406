# Comparator decisions at random in the testbench

## Symptom

The threshold ramp (1 mV/us around vth, 2 MHz clock) gave decisions that did not follow
the input. q went high with inp 8 mV below inn and low with inp 9 mV above it, and the
pattern changed from run to run with the time step.

## Cause

It was the simulator, not the circuit. At the default reltol of 1e-3 the solver error on
the 1.8 V latch nodes is near 2 mV, which is as large as what the input pair builds
before the latch regenerates. Sampling the StrongARM outputs 5 ns after each edge showed
decisions flipping with dv of -9 mV.

## Fix

The comparator testbench runs with `reltol=1e-5 vntol=1e-8 abstol=1e-14` and Gear
integration. The threshold is then clean (0.06 mV systematic offset, 0.47 mV
hysteresis at 0.5 mV resolution, tt), and the same tolerances are needed in any deck
that relies on a decision near threshold, the channel included. While chasing this we
also moved the SR latch behind a pair of low-threshold inverters. Both StrongARM
outputs then see the same load whatever the latch holds, and the common-mode droop at the
start of evaluation (down to about 0.8 V) cannot reach the latch.
