# OTA gm flatness against the DAC code

Symptom: with a width ratio that makes gm flat within 0.2% at one current, gm rises by up to 3%
towards +-0.2 V at code 0 and falls by up to 2% at code 63. No single ratio met 1% at both codes.

Cause: the doublet's offset, ln(K)/2 in units of the pair's tanh, is fixed by the widths. The
tanh scale is not. A higher tail current raises the source, which lowers the well-to-source
reverse bias, raises n - 1 and shortens the tanh. Moderate inversion at code 63 adds to it. The
same shift moves with process and temperature, which is why slow_cold is worst.

Fix so far: a 5 to 1 ratio, with the wide device made of five fingers of the narrow one so that
both sides use the same model bin. Finger widths that fell into other bins changed the shape by
several percent. The best trade we reached is 1.40% at tt and 3.28% at slow_cold. A variant
with L = 0.5 um and a 4.25 ratio reached 1.25% at its worst corner but left the pair with only
70 mV of drain headroom, so it is not in the schematic.
