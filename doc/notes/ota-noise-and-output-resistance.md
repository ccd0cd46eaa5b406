# Unit noise factor and output resistance

Two of the unit's targets are missed: xi at most 15 from 10 kHz to 1 MHz, and gm ro at least
3000 at every output level from vcm - 0.14 V to vcm + 0.2 V. Best figures, schematic,
`benches/ota.sp` at commit f0a9c92: xi 15.9 to 17.6 (worst at 1 MHz; 11.7 to 12.8 at 10 kHz),
gm ro 450 (slow_hot) to 2062 (fast_cold) at 0.41 V and 3556 to 4479 at 0.55 V.

Both are set by the folding sinks, which carry the tail and the cascode current under a fold
node that must sit below about 0.27 V for the cascode to stay saturated with the output at
0.41 V. Attempts, each in a one-unit scratch deck at tt unless stated (not committed):

| attempt | xi at 100 kHz | gm ro at 0.41 V | other effect |
|---|---|---|---|
| undegenerated sinks, gm/Id 6, 4.25 uA (first cut) | 21 | 45, large-signal, bench | fold at 0.38 V |
| five sink fingers and three tail fingers, gm/Id 8 | 19 | 1000 to 1500 | |
| 186 kOhm per sink finger | 10 | 125 | fold 0.38 V, cascode in triode |
| 111 kOhm per finger, 14/20 um fingers (chosen) | 11.7 | 1490; 188 at slow_hot | |
| 83 kOhm per finger, 20/20 um fingers | 14 | 2300; 270 to 390 at slow_hot | |
| ncas diode in weak inversion with a 360 um poly drop, pcas leg degenerated | 13 | 1410; 501 at slow_hot | +-0.2 V linearity 43 to 51% at slow_hot and slow_cold |
| 32/8 um cascodes instead of 8/4 um | 10.5 | 2000 to 2800 | -37 degrees at 1 MHz |

xi rises above 15 only near 1 MHz, where the unit's poles lower gm while the output noise
stays. Within the shaper's band it is 11 to 13. Higher gm ro at 0.41 V at slow_hot needs either
less voltage across the sinks, which costs noise, or a rest level for V1 and V2 above
vcm - 0.14 V.
