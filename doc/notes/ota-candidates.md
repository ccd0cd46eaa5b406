# Unit OTA candidates not chosen

Three other forms of the gate-driven unit were simulated before the present one.

## Plain folding sinks (commit 380b36a)

The first cut had the same pair and midpoint-referenced triode, but undegenerated 7.2/16 um
folding sinks in six fingers, a 16/8 um LVT mirror without degeneration, 16/2 um PMOS
cascodes and a composite ncas diode. Schematic, the first version of `benches/ota.sp` (gm ro
as a chord from 0.41 to 0.75 V at codes 0 and 63), run on the unit of commit 380b36a.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| xi, worst from 10 kHz to 1 MHz | 29.4 | 31.4 | 27.8 | 29.9 |
| gm per supply current, uS/uA | 0.89 | 0.91 | 0.81 | 0.95 |
| gm range | 2.32 | 2.43 | 2.34 | 2.29 |
| gm ro, large-signal, codes 0 and 63 | 45 | 64 | 16 | 95 |
| offset sigma, 20 instances, mV | 2.43 and 2.23 (tt, samples 1 and 2) | | | |

We dropped it because its sinks set about 80% of the noise and its fold node left the NMOS
cascode in triode at vcm - 0.14 V.

## Two triode halves with the gate on their junction

Two triode devices in series, with MR's gate referred to the node between them, needed no
divider. At tt (one-unit scratch deck, not committed) gm fell by 2.8% over +-0.1 V and 13%
over +-0.2 V. Each half is expansive when the channel end away from the gate reference is its
source and compressive otherwise, and the difference leaves a third-order compression.

## Gate referred to a replica pair

A small replica pair on the two inputs, with a common source, gave the common-mode source
level without loading the degeneration. In weak inversion its source follows the lower input,
so the triode gate moved with |vd| and gm rose by 17% over +-0.1 V (scratch deck at tt, not
committed).
