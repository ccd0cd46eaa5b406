# Bias generator

`bias` takes the 1 uA reference into an NMOS diode and copies it with cascoded mirrors. The
reference voltages come from one `res_high_po` string (W = 1.41 um) fed by a 2 uA copy of iref,
so they follow iref and the sheet resistance, not vdd. Only their differences and ratios are
meant to be used. Nothing in the block is self-biased, so it needs no start-up circuit.

## Ports

| port | direction | tt, 1.8 V |
|---|---|---|
| iref | 1 uA into bias (NMOS diode, about 0.7 V) | |
| ib_csa | sourced into the csa | 1.94 uA |
| irst | sourced into the csa | 97.8 nA |
| iu | sourced into the dac | 49.1 nA |
| vcm, va, vsp, vsn, vr, vth | string taps | 0.80, 0.66, 0.875, 0.725, 0.60, 1.05 V by design |
| vdd, vss | supply | 8.0 uA from vdd, iref and the outputs included |

## Circuit

- The iref diode and three copies (`nfet_01v8` W = 2, L = 4) each have an LVT cascode with its
  gate on iref, so the copies and the diode run at the same drain voltage.
- The 1 uA PMOS units (`pfet_01v8` W = 8, L = 2) give ib_csa (2 units) and the string (2 units).
  The 50 nA units (W = 1, L = 4, 20 in the diode) give iu (1 unit) and irst (2 units).
- Every output has a PMOS cascode. Its gate is 0.19 V below a unit diode, set by 1 uA in a
  200 um `res_high_po`.

## Results

Schematic, `build/work/g1/bias_check.sp`, with the csa and an NMOS diode as the dac load.

| figure | tt | slow_cold | fast_cold | slow_hot |
|---|---|---|---|---|
| vsp - vsn, mV | 145.4 | 162.3 | 122.8 | 170.1 |
| vth - vr, mV | 436.1 | 486.8 | 368.5 | 510.4 |
| (va - vr)/(vth - vr) | 0.1333 | 0.1333 | 0.1334 | 0.1333 |
| (vcm - vr)/(vth - vr) | 0.4444 | 0.4444 | 0.4445 | 0.4444 |
| ib_csa, uA | 1.940 | 1.942 | 1.933 | 1.946 |
| irst, nA | 97.8 | 97.7 | 97.5 | 98.1 |
| iu, nA | 49.1 | 49.0 | 48.9 | 49.2 |
| vcm from vdd at 260 kHz, dB | -34.0 | -30.6 | -36.0 | -31.4 |

Note that the absolute tap voltages follow the sheet resistance (vth - vr is 0.45 V only
at nominal resistance). The ratios hold to 0.1%.
