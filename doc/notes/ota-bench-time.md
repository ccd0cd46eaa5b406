# Unit bench run time

Symptom: `benches/ota.sp` with the 20 offset units in the same deck ran past its 9-minute
limit at tt and printed nothing.

Cause: under the hsa compatibility mode every point of the DC sweep needed dynamic gmin
stepping (about 3 s a point with 40 units). A one-unit deck needed it too, and so did the first
cut's bench, so the cost grows with the number of units in the deck.

Fix: the offset units moved to their own deck, `benches/ota_offset.sp` (one operating point
and a three-point sweep, sampled runs only), and the linearity sweep was cut to +-0.21 V in
10 mV steps. `benches/ota.sp` now takes 38 s at tt on one thread.
