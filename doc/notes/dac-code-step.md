# DAC code step disturbs the gate bus

## Symptom

With each bit group switched by a single series switch, a code step from 32 to 0
left itune 3.1% off its final value 0.5 us later, 2.5% after 1 us and 0.4% after
2 us. The shared gate bus dipped by 11.5 mV at the step. The replica gets only one
clock cycle of hold after each trial bit, so the first part of every integration
would have run on a wrong current.

## Cause

When a group was switched off, its drain node fell from about 0.9 V to vss and its
32 units (W = 1 um, L = 8 um) went into triode. Their gate-to-drain capacitance grew to
about half the gate area each, and the charge that the falling drains pulled through it
came out of the 14 pF bus. The bus is held only by the 50 nA reference loop, so it
recovered slowly.

## Fix

Every bit group now steers its current instead of stopping it. An off group is switched
to a dump node (vdd for the itune leg, and a switch to vdd gated by `enable` for the irep
leg), so the units stay saturated with their drains near 0.9 V whatever the code. Each bit
gets a local inverter for the dump switch. After the change the same step settles to
0.1% in 66 ns and the bus moves by less than 0.1 mV (dac_start testbench, tt). The cost
is that the itune leg always draws the full 103.5 units (5.2 uA from the supply).
