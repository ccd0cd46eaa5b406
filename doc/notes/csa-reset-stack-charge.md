# CSA: charge of the reset stack and the gain of small pulses

## Symptom

In the merged channel the gain depended on the charge. At every corner, 1 fC read about 1.8%
below 10 fC and 60 fC 1.1 to 1.7% above it, so no gain scale fitted the window at every
corner (see the note on the gain spread). The CSA alone shows the same thing (`csa_params`
deck of the model at tt, commit 4d37acd, schematic, the step at X per fC):

| time after the charge | 0.3 us | 2 us | 19 us |
|---|---|---|---|
| 1 fC | 11.89 mV | 11.43 mV | 9.45 mV |
| 10 fC | 12.00 mV | 11.82 mV | 11.03 mV |
| 60 fC | 12.06 mV | 12.04 mV | 11.87 mV |

## Cause

The reset was nine `pfet_01v8_lvt` units, W = 1 um and L = 1 um, in series from X to the
input. Their wells sit on X and their gate follows X through CC, so a step on X lifts every
inner node of the stack with it, while the input end stays put. The inner nodes then spill
their charge into the input through the unit channels, which takes about 3 us. The loop
answers with a fall of X, about 4% of a small step: X loses 0.6 mV of 11.9 mV in the first
3 us. A large step drives the units into saturation, which limits that flow, so a large
pulse loses a smaller share. Two other changes had no effect on this early loss: a
14-unit stack (0.58 against 0.61 mV) and a five times larger CC. Removing the input
switches did not change it either.

## Fix

- The stack is five units of W = 0.42 um. The gate area on X falls from 9 to 2.1 um^2.
- The replica is 14 units of the same narrow device with three fingers each, 17.6 um of
  width for the same 10 nA. Every reset unit therefore runs at a lower current density than
  before, which puts the decay near 130 us at tt.
- Scratch channel decks of the main bench at 5 pF with this reset, before the gain was
  centred:

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| gain at 1 / 10 / 60 fC (mV/fC) | 3.19 / 3.20 / 3.23 | 2.80 / 2.81 / 2.84 | 2.79 / 2.81 / 2.82 | 3.66 / 3.69 / 3.70 |

- The highest pulse over the corners is now 1.327 times the lowest, inside the window's
  1.353. Cb then went from 22 to 21.75 um, which lifts the gain by about 1.5% to centre it.

Other narrow stacks were tried in the CSA deck, and each gives this small-pulse loss and
decay at tt:

| stack | replica | 1 fC loss in the first 2 us | decay |
|---|---|---|---|
| 4 x W 0.42 | 14 x W 1 | 1.2% | about 160 us |
| 5 x W 0.42 | 14 x W 0.42, two fingers | 2.2% | about 84 us |
| 5 x W 0.42 | 14 x W 0.42, three fingers | 1.5% | about 136 us |

The decay figures are fitted from X between 0.3 and 19 us. The last row is the one kept.
