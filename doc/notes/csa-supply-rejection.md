# CSA supply rejection

## Symptom

The first cut had a gain of +2 dB from vdd to X at 260 kHz with a 5 pF detector, where
the budget is -26 dB.

## Cause

The loop turns any input-referred error into X times Ctot/Cf, about 70 at 5 pF, so the
input must see less than 0.7 mV per volt of supply. Three paths were larger than that.

- The fold node follows vdd, and it is the drain of the input device, whose output conductance
  (16 uS) put the supply straight into the input current.
- The gate of the input cascode, once added, sat on the ib diode and coupled the fold node into
  the bias through its gate-to-drain capacitance.
- ib from `bias` moved by about 6% per volt, and the 44 uA source multiplies ib by 22.

## Fix

- An LVT cascode holds the input drain, with its gate on vnc, which sets no current.
- In `bias`, every mirror is cascoded and the iref diode has a matching cascode, so the copies
  see the same drain voltage as the diode.
- The mirror gates in the CSA sit behind a 4 MOhm, 1.8 pF filter (20 kHz).

With a 1 uA ideal reference, X from vdd at 260 kHz is -29.0 dB at tt, -26.4 dB at
slow_cold, -29.2 dB at fast_cold and -26.7 dB at slow_hot (`build/work/g1/bias_check.sp`).
With an ideal 2 uA in place of `bias` the CSA alone gives -47 dB at tt, so the bias lines
remain the dominant path.

## Filter resistor on the source gates

When vbp got its 12 MOhm filter into 20 pF to vdd, X from vdd at 260 kHz rose to -7.9 dB at
tt (scratch AC deck with `bias` and `csa`, 5 pF, shaper input load). The 13 mm poly resistor
has a distributed capacitance to its body terminal, which was vss, so vbpf followed vdd only
to 99.1% and the source units saw 0.9% of the ripple on their VSG. The resistor now sits over
an n-well on vdd (body terminal on vdd), and vbpf follows vdd to 99.99%.

| corner | X from vdd at 260 kHz, dB, commit c709eee | same, with the filters |
|---|---|---|
| tt | -29.0 | -29.1 |
| slow_hot | -26.6 | -29.9 |
| slow_cold | -26.3 | -30.5 |
| fast_cold | -29.3 | -28.0 |

Both columns are from the scratch AC deck, the second at commit 79292a8.

