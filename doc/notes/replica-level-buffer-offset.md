# Replica reset level carried the buffer's offset

## Symptom

With the unit chopped, ten mismatch samples of the replica testbench at tt (seeds 1 to 10,
commit cef5c04) put out during reset between -9.8 and +12.5 mV from the vr
tap, 6.4 mV sigma. The swing that the comparator judges runs from that level to vth, so this
alone is 1.5% sigma of vth - vr, more than the unit's offset after chopping.

## Cause

The two-stage follower that holds out at vr has its own offset (an LVT PMOS pair of 8/1 um and
an NMOS mirror of 2/2 um), and nothing cancels it. The comparator compared out with the bare vth
tap.

## Fix

The same follower now drives the comparator's reference. During reset its input is vr and it
holds out; while out integrates its input is vth and it drives ref, a new replica port that
replaces vth at the comparator's inn. The offset then appears at both ends of the swing. Over
the same ten samples the level error (swing from the reset level to ref, against vth - vr)
came to -0.03 to -0.19%, 0.05% sigma (commit 508f2bd). The two MIM plates (4 pF together) that decoupled vth
against the comparator's kickback now hold ref, and vth carries only the select switch.
