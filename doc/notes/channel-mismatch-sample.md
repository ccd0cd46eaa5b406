# Channel: one mismatch sample peaks late

## Symptom

In the pulse bench at tt (ten fixed-seed mismatch samples, schematic, commit ccaf751) sample 1
calibrated to code 24 and peaked at 1.926 us, past the 1.908 us limit. The other nine peaked
between 1.789 and 1.844 us.

## Cause

We reran samples 1 and 2 of the pulse bench with the mismatch of one group of blocks switched on
at a time. Every other block got `mismatch_factor=0` on its `.subckt` line in a scratch copy of
the netlists (`signoff sim signoff/cocara.toml pulse --corner tt --samples 2`, schematic). The
parameter passes down to the subcircuits that a block instantiates, so the shaper's units were
switched together with the shaper. The kit's logic buffers kept their mismatch in every run.

| mismatch on | sample 1: code, peaking time | sample 2: code, peaking time |
|---|---|---|
| every block | 24, 1.926 us | 20, 1.815 us |
| every block but the shaper and its units | 24, 1.895 us | 20, 1.849 us |
| shaper with its units only | 25, 1.834 us | 26, 1.748 us |
| replica (with its unit) only | 24, 1.826 us | 25, 1.802 us |
| comparator only | 24, 1.826 us | 24, 1.826 us |
| bias block only | 28, 1.799 us | 24, 1.785 us |
| CSA only | 25, 1.805 us | 26, 1.779 us |
| DAC only | 26, 1.782 us | 24, 1.789 us |
| shaper's own devices only (legs, A's bias, capacitors) | 25, 1.802 us | 26, 1.774 us |

One code step moves the peaking time by about 1.3% at tt. Two terms add up in sample 1:
- The calibration ends about four codes low. The replica's and the comparator's offsets each take
  one to two codes in the same direction, and the bias block's draw, which the replica and the
  ladder share, does not cancel them.
- The ladder itself is about 2% slow at its code, from its units' gm mismatch. The same units
  spread the gain from 3.15 to 3.33 mV/fC over the two samples.

No single block carries the error, so one fix is not enough.

## Fix

The term is not removed yet. With vcm, va and the replica's taps taken from a replica of the
unit's fold stack instead of one poly string (see the note on that replica), the ten samples
of the same bench peak from 1.698 to 1.797 us at codes 20 to 32, so every sample meets the row.
Sample 9 stands 0.3% above the lower edge, and sample 1 calibrates to code 22 and peaks at
1.797 us. The offsets of the replica and the comparator still add in the search, and the
ladder's units still move the peaking time at a given code.
