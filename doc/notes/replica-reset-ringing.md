# Replica reset rang at slow_cold

## Symptom

With Crep at 9.0 pF for the new unit, out did not return to vr within the one reset cycle at
slow_cold. It crossed vr about 150 ns into reset and rang with a period near 200 ns, and 490 ns
after rst rose it was still 2 mV from its final level (replica testbench, slow_cold, commit
508f2bd, schematic). The swing of the next step would start from there.

## Cause

The follower's second stage drives Crep through the reset switch, and its non-dominant pole
moved down with the four times larger load, leaving too little phase margin at 1.62 V.

## Fix

The first stage runs on about four times irep instead of two (XMBUF and the NMOS mirror
doubled, so the second stage keeps the mirror's current density), and a `res_high_po` of
0.35/20 um is placed in series with the Miller capacitor. At every corner the reset now ends
within 0.004 mV of the level that a long reset gives (commit 7c7f285).
