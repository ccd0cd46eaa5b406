# Capsim oscillation

Symptom: with the shaper idle, V2 swung between 0.28 and 1.40 V at a few MHz, and out
wandered by 0.1 V.

Cause: the two injection units hold V2 with 2 gm on about 0.12 pF, a local loop that crosses near
5 MHz. The OTA then had 24/12 um top cascodes with a pole near 3 MHz in the signal path.

Fix: smaller top cascodes (16/4 um) and mirror (8/3 um) in `ota`, which move its poles above
15 MHz. V2 is now quiet at tt and in the corner runs of `benches/step.sp`. V2 has no MIM of its
own, so this loop keeps less margin than the others. A MIM plate on V2, taken out of Cy, is the
next step if a corner shows ringing.
