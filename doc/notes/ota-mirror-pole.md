# OTA mirror and cascode poles

Symptom: the shaper's response from A to out peaked about 40% above the target near 300 kHz.
Later, with 24/12 um top cascodes, the capsim oscillated at a few MHz (see
shaper-capsim-oscillation.md).

Cause: the top mirror was 64/8 um and the top cascodes 24/12 um, chosen for output resistance.
At about 2 uA the gate capacitance of the mirror put a pole near 0.5 MHz on half of the signal,
and the cascode's source node had a pole near 3 MHz.

Fix: a 8/3 um mirror and 16/4 um cascodes, with poles above 15 MHz. The output resistance this
cost was won back with regulated cascodes on the NMOS side (see ota-output-resistance.md).
