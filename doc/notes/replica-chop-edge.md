# Replica swing lost at the chop edge

## Symptom

On the unit with degenerated sinks and mirror (merged at commit 8f8b182), the chopped swing
at code 32 fell 2.6% short of the offset-free swing at tt, with no mismatch (replica
testbench, commit b7cd51a, schematic). The previous unit lost 0.1% in the same run. Out stopped
rising for about 60 ns after the edge and then resumed at the old slope, so the loss is a fixed
charge of about 110 fC on Crep.

## Cause

The input swap moves each pair gate by 0.15 V, and the pair's source nodes (with the channel of
the triode degeneration device between them) follow only as fast as the pair's weak-inversion
current can slew them. The fold and mirror switches swap at once, so for those tens of
nanoseconds the fold nodes receive the pair's old differential current through the new routing
and out is driven the wrong way. Run with only the input swapped, the loss was 19 mV, and with
only the fold nodes swapped it was 7 mV, while the mirror swap alone lost nothing.

## Fix

Delaying the fold and mirror switches by an RC of up to 180 ns recovered only 3 of the 12 mV,
so the chopper switches together. The loss is a charge set by capacitances and by vs, and at
the trip point gm vs T/Crep is the same at every corner, so it is a nearly constant fraction of
vth - vr: -2.46 to -2.90% over the four corners, and 0.13% sigma over ten mismatch samples at tt
(commit 3e2009a). Crep was cut to 8.3 pF to keep tt near code 24, and the rest is left to the
centring of Crep at tt. A faster input stage in the unit would shrink it.
