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

The DAC's base is now 13 units instead of 40, which widens the range from 2.55:1 to 5.65:1,
and the unit current is a third of iu, so that itune is 0.625 uA at code 24 as the rebuilt
shaper needs. With the merged gate-driven unit the replica testbench puts slow_hot near code 45
(commit 1efb963, schematic). The channel itself has not been run at slow_hot with the new unit.
