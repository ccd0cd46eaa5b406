# Channel benches: time step

## Symptom

The main bench took 7.7 minutes at one thread, and the quiet stretch after calibration
advanced at 5 ns a step.

## Cause

ngspice caps the internal step at the print step when no maximum is given. The deck asked
for `tran 5n`, so 230 us of slow pulses were solved at 5 ns.

## Fix

The channel decks give the print step and the step limit apart (`tran 20n T 0 100n`). The
edges of the clock and charge pulses are breakpoints, so they are still resolved. The main
bench now takes 1 min 40 s at tt on one thread.
