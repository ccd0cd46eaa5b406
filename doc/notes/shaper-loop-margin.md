# Shaper local loops

Symptom: the first stab run of the new shaper gave gain_pm_deg = 8.3 degrees at tt
(`benches/stab.sp`, schematic, before commit 124c2d6). A scratch loop deck then showed the
half-node pair crossing at 6.5 MHz with 15 degrees of margin and the capsim's injector, which
holds V2 on its own parasitics, crossing at 3.4 MHz with 42 degrees.

Cause: both loops are one unit in unity feedback on a few hundred fF, so they cross at several
MHz. There the unit has lost 60 to 75 degrees to its own poles, mostly the degenerated top
mirror (about -17 degrees at 1 MHz already).

Fix: 2.5 pF on half and 1 pF on V2 bring the crossings to 0.4 to 1.9 MHz. The scratch loop
deck then gave 62.2 to 81.6 degrees at codes 0 and 63 at tt, slow_hot, slow_cold and
fast_cold, the worst being the half loop at fast_cold, code 0. Attempts on the way:

| half / V2 capacitance | worst margin | out peak over A step, tt |
|---|---|---|
| none | 15 deg (half loop, tt) | 0.778 |
| 1 pF / 0.3 pF | 47 deg (half loop, tt code 0) | 0.840 |
| 2 pF / 0.8 pF | 58.2 deg (half loop, fast_cold code 0, `benches/stab.sp`) | 0.929 |
| 2.5 pF / 1 pF (chosen) | 62.2 deg (half loop, fast_cold code 0) | 0.970 |
| 3 pF / 1 pF | 69 deg | 0.995 |

The cost is a slower half node and more capacitance beside the capsim, which raise the ladder's
peak above the prototype's 0.7027 of the A step. It varied from -0.9% to +2.1% of its tt value
over the four corners, so k was lowered to 0.28 to put tt at 3.248 mV/fC. A unit with less excess phase would let both
capacitors go.
