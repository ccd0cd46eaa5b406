# CSA start-up at 10 pF

The start-up testbench ramps vdd in 2 us, holds `pre` and `rst` high until 4 us, `rst`
alone until 27 us, and then releases both. The input must be at its baseline when `rst`
falls, and X within 1 mV of its final baseline 40 us after reset release (at 42 us).

## Symptom

Four faults were met in turn.

- The CSA never started. X stayed at vss and the bias legs carried no current.
- With that fixed, X sat at the supply after precharge, and in stayed 0.3 V low.
- Then X rang at about 100 kHz with the preset closed and was still 30 mV off at 27 us.
- Then X stepped by up to 3 mV when `rst` fell, with a sign that changed between corners.

## Cause

- The cascode on the source-setting NMOS leg took its gate from vnc, and vnc was fed by a
  PMOS on the same gate line, so the block was self-biased with a stable off state.
- The supply filter on the mirror gates (2 MOhm, 2 pF) kept the bias low until after `pre`
  fell, so the replica had no current during precharge.
- With 12 MOhm across Cf the loop is conditionally stable between the amplifier's dominant
  pole (about 2 kHz) and the preset zero (about 150 kHz). A replica VGS that differs from the
  true baseline by a few mV drives X to a rail, and the recovery from saturation rings.
- The preset switch charge that reaches the resistor side flows into in and onto Cf, and how
  it splits between the two switch terminals depended on the corner.

## Fix

- The cascode of the source leg takes its gate from ib, so nothing in the CSA is self-biased.
- An NMOS switch on `pre` bypasses the filter resistor during precharge.
- During precharge X is also switched to the replica, so the amplifier closes on its own input
  and in and X start at the true baseline with Cf discharged. No saturation, no ringing.
- A half-size dummy switch on the resistor side and a 0.25 pF MIM there make the split even.

## Results

Schematic, `build/work/g1/startup_csa.sp`, all at 10 pF. Values are differences from the
value at 400 us.

| corner | detector | in at 26.9 us | X at 26.9 us | X at 42 us | X within 1 mV after release |
|---|---|---|---|---|---|
| tt | 100 GOhm | -0.01 mV | -3.6 mV | -3.2 mV | 127 us |
| tt | none | -0.02 mV | +0.16 mV | +0.16 mV | 17 us |
| slow_cold | 100 GOhm | -0.01 mV | -5.0 mV | -3.3 mV | 149 us |
| slow_cold | none | -0.01 mV | -0.04 mV | +1.30 mV | 95 us |
| fast_cold | 100 GOhm | -0.01 mV | -3.4 mV | -4.0 mV | 129 us |
| fast_cold | none | -0.01 mV | +0.19 mV | -1.00 mV | 40 us |
| slow_hot | 100 GOhm | -0.02 mV | -6.2 mV | -3.5 mV | 134 us |
| slow_hot | none | -0.02 mV | -2.5 mV | -0.14 mV | 32 us |

The 1 mV condition at 42 us is not met with the 100 GOhm detector. The detector draws
4.2 pA, which the reset turns into a 3.6 mV offset of X above in. The preset holds X at in,
and after release Cf can only charge at the leakage rate, so X approaches its final value
with the decay constant. This does not depend on the switch or the precharge. At slow_hot the
junction leakage of the input node does the same without a detector resistor.

Note that the testbench sets gmin to 1e-15. The default 1e-12 across each junction on in adds
about 2 pA of leakage that does not exist.
