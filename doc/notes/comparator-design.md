# Comparator

The comparator is a StrongARM latch followed by a NOR SR latch. While clk is low the
latch and the input drains are precharged to vdd and the tail is off, so the only supply
current is leakage. When clk rises the side with the higher input discharges first and
the cross-coupled pair regenerates. The falling StrongARM output drives a low-threshold
inverter (PMOS 0.42/0.5, NMOS 1/0.15), and the inverters set or reset the SR latch, so q
holds its value while clk is low.

| port | direction | function |
|---|---|---|
| inp | in | replica output |
| inn | in | ref, the replica's buffered vth (0.91 V at 1.8 V) |
| clk | in | high evaluates |
| q | out | 1 when inp > inn at the last rising edge of clk |
| vdd, vss | supply | |

The input pair is nfet_01v8 at W = 8 um (two fingers), L = 0.5 um, for offset. The tail
is 4/0.15, the latch devices 2/0.15, the precharge devices 1/0.15.

## Results

comparator_tb, schematic. inn comes from vth through 300 kOhm with 4 pF, inp from a
source through 1 kOhm with 4 pF (Crep), clock 2 MHz with 2 ns edges through 100 Ohm,
reltol 1e-5. Thresholds are taken at the pins 10 ns before the deciding edge, on a
1 mV/us ramp over +-15 mV (0.5 mV steps per cycle).

| figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| systematic offset | 0.06 mV | -0.17 mV | -0.30 mV |
| hysteresis (the resolution is 0.5 mV) | 0.47 mV | 0.48 mV | 0.47 mV |
| offset, mismatch, 30 samples | 3.47 mV sigma | not run | not run |
| decision time at 5 mV, rising and falling q | 0.67, 0.57 ns | 0.97, 0.81 ns | 0.50, 0.43 ns |
| decision time, inp at 0.6 V | 0.49 ns | 0.71 ns | 0.36 ns |
| supply current with clk low (leakage) | 7.3 nA | 9.2 nA | 6.9 nA |
| shift of the vth tap from kickback | +1.9 mV | +1.7 mV | +2.3 mV |

Decision times run from clk at 0.9 V to q at 0.9 V.
