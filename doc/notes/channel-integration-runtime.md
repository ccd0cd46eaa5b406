# Merged channel stalls at power-up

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

The cause is not settled. The unit has several local loops in weak inversion (the
midpoint-referenced triode gate, the tracking cascode bias, the degenerated sinks), each
on a node with only junction capacitance, which during the supply ramp gives Newton a
poorly conditioned system at every step. The next integration should first bring the
unit alone to about 3 iterations per point over the ramp (small MIM on the internal
bias nodes, or a start-up path that holds them while VDD is low), then rerun the main
bench at tt before centring Crep.
