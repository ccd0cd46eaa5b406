# Channel: first decision of the search

## Symptom

The first channel run at tt ended at code 32 with a peaking time of 1.91 us. Every bit after
the first was cleared, although codes 33 to 40 left the replica only slightly above vth. The
replica output sat at 0.06 V through the first integration.

## Cause

The DAC's gate bus follower takes its gate from iu, which carries a 0.3 pF MIM for the loop's
stability. The 50 nA reference alone charged that node for about 8 us after the supply
came up, so irep and the replica's vr buffer had no current until 9 us. The first
comparison, at 7.75 us, saw an integrator that had not run, kept bit 5, and the search then
chased a target below code 32.

## Fix

- The DAC has a `start` input, driven by `csa_pre`, whose NMOS pulls iu to about 1.2 V, so
  the bus is up within 3 us of the supply.
- The search waits 8 start cycles before its first trial, so the bias, the DAC bus and the vr
  buffer have settled. Calibration now takes 56 of the 64 cycles.
- With both, the replica starts its first integration from vr. Crep was then set from the
  main bench at tt and fast_cold to 2.08 pF, and the search ends at code 38 at tt with the
  peaking time at 1.776 us (CI run of commit 61c5631, schematic).
