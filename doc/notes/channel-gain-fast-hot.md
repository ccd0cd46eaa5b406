# Channel: untrimmed gain above its window at ff and 85 C

## Symptom

Main bench on the schematic, 5 pF, in `signoff/crossings.toml`, circuit of commit 097d7bd (Ca
and Cb both MIM):

| crossing | code | gain at 1 / 10 / 60 fC | pulses in window |
|---|---|---|---|
| ff, 1.98 V, 85 C, low R and C | 17 | 3.768 / 3.841 / 3.878 mV/fC | 1 of 3 |
| ff, 1.62 V, 85 C, low R and C | 19 | 3.763 / 3.828 / 3.800 mV/fC | 1 of 3 |
| tt, 1.62 V, 0 C | 24 | 3.236 / 3.252 / 3.277 mV/fC | 3 of 3 |

The window is 2.805 to 3.795 mV/fC. The locked corners used it from 2.834 (1 fC, slow_cold) to
3.771 mV/fC (60 fC, fast_cold), so the two crossings put the spread at 3.878 / 2.834 = 1.368,
above the window's 1.353.

## Cause

The gain is Q/Cf at X, times k = Ca/(Ca + Cb + the parasitics of A), times the ladder's peak
over the A step. Scratch copies of the main bench's decks of fast_cold (signoff run of the spec
group) and ff, 1.98 V, 85 C (signoff run of `signoff/crossings.toml`), both of commit aab57fa,
which also saved A:

| 10 fC | X step | k | out peak over A step |
|---|---|---|---|
| ff, 1.98 V, 0 C, low R and C (fast_cold) | 13.87 mV/fC | 0.2615 | 0.9475 |
| ff, 1.98 V, 85 C, low R and C | 13.84 mV/fC | 0.2598 | 0.9812 |

- Cf at its low corner. X steps 13.84 mV/fC against 12.09 at tt, 1.144 times, as the MIM
  model gives for the CSA's two 8.9 um plates (0.871 of typical). That term alone takes 1.307
  of the window's 1.353 between cap low and cap high, and with both coupling capacitors MIM, k
  did not move with it.
- The ladder's peak rises with temperature at ff: out over the A step is 3.6% higher at 85 C
  than at 0 C. At ss it does not move: out over X is 0.2812 at slow_cold and 0.2809 at
  slow_hot (spec run). Which part of the ladder (the half node's loop, the units' excess
  phase at the higher code) makes the 3.6% is not analysed here; the shaper's planned rebuild
  without the half node (pending `shaper-cr-rc2`) changes that part.

## Attempts

1. Ca from 37 cells of the kit's `cap_vpp_04p4x04p6_m1m2m3_shieldl1` (0.396 pF, the shield and
   plate c0 on A, 68 fF of shield on A) against a MIM Cb of 20.8 um (0.878 pF), so that k stays
   0.284 at tt. The kit moves this vpp cell by 22.5% at the cap corners and MIM by about 12%,
   so k falls about 9% at cap low and rises about 6% at cap high (kit capacitances from an AC
   run of the cells alone), against Cf's -13% and +14%. ENC at slow_hot fell from 880.6 to
   841.8 e-, since k is higher at cap high. Kept.

## Fix

Attempt 1, commit aab57fa. In the signoff runs of the spec group and of
`signoff/crossings.toml` of that commit (schematic) the gains at 1, 10 and 60 fC run from
2.959 mV/fC (1 fC, slow_cold, 10 pF) to 3.566 (60 fC, ff, 1.98 V, 85 C), 5.5% inside the
lower edge and 6.0% inside the upper one. Every row that was met before is still met.

The compensation rests on the kit's corner files, which move MIM and vpp together. In the kit's
statistical model MIM's area term varies on its own (2.7% sigma), and with the two apart at
their corners, vpp high and MIM low, k would rise 22% and the gain 40%, computed from the
same capacitances, not simulated.
