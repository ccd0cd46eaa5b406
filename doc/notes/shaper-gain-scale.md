# Shaper gain above the ladder's value

Symptom: the rebuilt shaper's out peak is 0.970 of the A step at tt code 24, against the
prototype's 0.7027 (scratch step deck, schematic, commit 304d0b9).

Cause: measured by replacing parts of the shaper in the same deck.

| change from the prototype | out peak over A step |
|---|---|
| every OTA an ideal 8.2 uS transconductor, MIM only | 0.709 |
| plus the V2 node's parasitics (0.38 pF beside the capsim) | 0.737 |
| plus the half node's parasitics (0.23 pF) | 0.743 |
| real units (excess phase in the gm8 and half paths) | 0.778 |
| plus the 2.5 pF and 1 pF loop capacitors | 0.970 |

Fix: none in the ladder. The peak moved by -0.9% to +2.1% over the four corners (0.961 at
slow_cold to 0.990 at fast_cold), so Cb was enlarged until k = 0.28, which centres tt at
3.248 mV/fC after the CSA's losses. The A step at 60 fC is then 0.20 V, inside vcm +-0.14 V
from its rest at va.
