# Merged channel stalled at power-up

The blocks built for the quiet unit (gate-driven unit OTA, shaper rescaled around it,
chopped replica with its `ota_chop` cell and level buffer, DAC at n0 = 13, CSA reset
tracking, reference filters and the bias block's new levels) were merged into one tree
(merge commit bdfea93). On that tree the main bench at tt did not finish within
20 minutes, against 1 min 40 s for the landed channel, so the merge was reverted in
the next commit and the landed channel stays in place.

## What was measured

We ran the first 20 ns of the main bench at tt (schematic, the deck that signoff wrote,
rerun by hand with `set ngbehavior=hsa` and one thread) with `rusage`:

| tree | time points | Newton iterations | per point | CPU |
|---|---|---|---|---|
| landed channel | 208 | 486 | 2.3 | 0.96 s |
| merged blocks | 686 | 15106 | 22 | 39.5 s |
| merged blocks, `method=gear` | 577 | | | 36.5 s |
| merged blocks, `rshunt=1e12` | 613 | 13055 | 21 | 37.3 s |

- The nodes that ring from one step to the next are `rb` in every unit OTA (the source of the
  `ib` diode over its `res_high_po` degeneration), a few millivolts peak to peak.
- One unit OTA alone, biased from the shaper's mirror leg during the same 0 to 1.8 V ramp,
  needs 15 iterations per point over the first 20 ns and 7.7 over the first 5 us. The
  unit's own convergence at low supply therefore sets the cost, multiplied by the twelve
  units and the size of the channel's matrix.

## Cause and fix

With VDD still a few tens of millivolts every device is off, and `rb` is held only by the
110 kOhm `res_high_po` and the off diode's source junction. Newton then moves `rb` by a
millivolt or two from one iteration to the next and rejects most steps, so the time step
falls to about 20 ps. We tried the unit alone over the ramp with one change at a time:

| unit alone, 0 to 1.8 V in 2 us | first 20 ns | first 5 us |
|---|---|---|
| as merged | 11.6 per point | 6.1 per point |
| `rl` degeneration shorted | 11.5 | 6.2 |
| `rb` degeneration shorted | 3.0 | 2.7 |
| 100 fF on `rb` | 3.0 | 2.7 |
| 1 pF on `rb` | 3.0 | 2.7 |

A 7 x 7 um MIM (about 100 fF) from `rb` to `vss` is now part of `ota` and `ota_chop`. Its
pole with the 110 kOhm is near 14 MHz, far above the shaper's band, so the mirror's
degeneration is unchanged where the noise is counted. The first 40 ns of the channel now
take 3.1 iterations per point, and the whole main bench at tt ran in 3 min 8 s on one
thread (hand rerun of the deck that signoff wrote, schematic).
