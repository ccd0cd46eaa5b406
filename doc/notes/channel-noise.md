# Channel: noise far above the budget

## Symptom

The noise bench gives 4100 e- rms at slow_hot on the schematic, against the 600 e- limit.

## Cause

The output noise density is about 58 uV/rtHz at 10 Hz, falls as 1/f, and flattens near
3.5 uV/rtHz from 10 kHz to 300 kHz before the shaper's upper poles cut it. The CSA's input
device, referred to the output through Cf, k and the shaper, gives about 0.1 uV/rtHz in that
band, so the shaper's own transconductors dominate. Each unit runs at about 2 uS with a
bulk-driven input, whose noise is referred through the body transconductance, and several of
them (the output section and the capacitance simulator) inject at nodes that see no zero at
DC. This reading comes from the output spectrum alone. A per-device summary was not made.

## Fix

Not fixed. A node-by-node noise budget of the ladder, a unit with a lower input-referred
noise at the same linear range, and more signal at node A are the candidates.
