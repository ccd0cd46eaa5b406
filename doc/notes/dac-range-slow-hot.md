# DAC range at slow_hot

## Symptom

At slow_hot the search ends at code 63, the top of the DAC (main bench, CI run of commit
61c5631, schematic). The peaking time there is 1.801 us, inside the window, but it is no
longer trimmed.

## Cause

The unit OTA gives 0.478 uS per microampere at slow_hot against 0.548 at tt, and the replica
asks for the same gm at every corner. The DAC's 2.55:1 range, centred at tt, does not reach
that far.

## Fix

Not fixed. A wider DAC range, or a higher nominal unit current, is needed before mismatch
is added at slow_hot.
