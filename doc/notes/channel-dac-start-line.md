# Channel: the DAC's start switch held through the search

## Symptom

At fast_cold the search ended at code 1 and the 10 fC pulse peaked at 2.47 us, while the
shaper alone needs about code 25 there (main bench, schematic, commit 6a3a835). The replica's
output rose 0.353 V in its code 32 window against the 0.249 V at tt, 1.42 times more, although
vs and vth - vr both follow the string and the unit's gm at that code differs by 6% between
the two corners (replica bench).

## Cause

The DAC's `start` input was wired to `csa_pre`. Its NMOS follower pulls the reference node
iu to about 1.2 V, so while it is on, the DAC's units carry what the pulled node gives and not
their 50 nA each. Once `cal_fsm` held `csa_pre` until the next to last bit, for the CSA's
filtered bias lines (see the note on the merged channel's start-up), the switch stayed on
through five of the six trials.

The replica's diode voltage in the channel, put back on one `pfet_01v8_lvt` W = 12 L = 20 at
the same corner, gives the current: at fast_cold, code 32 drew 1.61 uA against the 0.77 uA of
the replica bench, and at tt code 23 drew 0.68 uA against 0.60 uA (scratch decks made from
the main bench's deck, schematic). The error grows with the follower's gate drive, so the fast
corner at 1.98 V took most of it.

## Fix

`cal_fsm` gets its own output, `iu_start`: high through reset and the first two cycles after
it, as the precharge counter gave before, and low from then on. The wrapper, `channel.sp`, the
front end's port list and the fixed-code fixture follow, and the logic bench checks the new
line at every edge and in reset (64 cases, 0 failures). The DAC now runs on its reference from
the fourth start cycle, six cycles before the first trial.

## Result

Main bench at 5 pF, schematic, commit 1fd8932 (scratch decks of the main bench at tt and
fast_cold, the `signoff sim` main bench at the slow corners):

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| code | 24 | 32 | 41 | 12 |
| peaking time, 10 fC | 1.818 us | 1.795 us | 1.843 us | 1.857 us |
| gain, 1 / 10 / 60 fC (mV/fC) | 3.07 / 3.15 / 3.21 | 2.69 / 2.77 / 2.83 | 2.69 / 2.76 / 2.81 | 3.57 / 3.65 / 3.69 |
| pulses in window | 3 | 1 | 1 | 3 |
| power | 279 uW | 272 uW | 314 uW | 253 uW |

The peaking time now holds at every corner. The slow corners still miss the gain window; the
note on the gain spread gives the reason.
