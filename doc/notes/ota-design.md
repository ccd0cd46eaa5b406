# Unit transconductor

`ota` is a folded-cascode OTA whose input is a bulk-driven PMOS doublet in weak inversion. The
two input pairs are `pfet_01v8_lvt` devices with their gates on vss and their n-wells on inp and
inn. A well moves the current through the body effect only, so the pair sees the input divided by
about n/(n-1) and its tanh stretches by the same factor. Each pair has its own tail, and the wide
device of each pair is five times the narrow one (the doublet of the multi-tanh technique), which
flattens gm over the input range. gm stays proportional to the tail current, and the tail is
mirrored from ib, so the DAC tunes gm over its whole range.

## Ports

| port | direction | tt, 1.8 V |
|---|---|---|
| inp, inn | n-well inputs, about 30 fF each | 0.5 to 1.05 V |
| out | current out, gm (v(inp) - v(inn)) | 0.5 to 1.15 V at 1.62 V |
| ib | current into the port, NMOS diode at about 0.71 V | 3.6 uA nominal |
| vdd, vss | supply | 6.0 uA from vdd plus ib, at ib = 3.6 uA |

## Circuit

| devices | size (um) | role |
|---|---|---|
| Mib | nfet_01v8 4/4 | ib diode |
| Mt1, Mt2 | pfet_01v8 6/4 | tails, about 0.95 uA each |
| Mp1, Mn2 | pfet_01v8_lvt 10/1, nf = 5 | wide side of each pair |
| Mn1, Mp2 | pfet_01v8_lvt 2/1 | narrow side of each pair |
| Msa, Msb | nfet_01v8 8/16 | folding sinks, about 2.2 uA |
| Mca, Mcb with Mbsa, Mbsb | nfet_01v8 4/8, nfet_01v8_lvt 20/0.5 | regulated cascodes, fa and fb near 0.35 V |
| Mpa, Mpb | pfet_01v8_lvt 8/3 | top mirror, low-voltage cascode |
| Mpca, Mpcb | pfet_01v8_lvt 16/4 | top cascodes |

The output current is I(fb) - I(fa): a rising inp lowers the current of the inp-well devices, so
the NMOS side sinks less and out sources more.

## Results

Schematic, `benches/ota.sp` (codes 0 and 63 at input common modes of vcm - 0.14, vcm and
vcm + 0.14) and the block runs in `build/work/g2`.

| figure | tt | slow_cold | fast_cold | slow_hot | limit |
|---|---|---|---|---|---|
| gm_lin_pct, worst over +-0.2 V | 1.40 | 3.28 | 1.65 | 1.99 | 1 |
| gm_range, code 63 over code 0 | 2.42 | 2.55 | 2.33 | 2.49 | |
| gm at code 0 and 63 (uS) | 1.14, 2.75 | 1.10, 2.80 | 1.26, 2.94 | 0.98, 2.43 | |
| gm per uA at 3.625 uA (uS/uA) | 0.548 | 0.546 | 0.594 | 0.478 | |

At tt, with ib = 3.6 uA and out held at 0.8 V, gm ro is about 2800 (0.71 nS). It falls to about
500 at out = 0.5 V and to about 350 at 1.15 V (1.62 V supply). The systematic offset is
below 0.2 mV. The random offset is far above the 1 mV target (see ota-offset.md).
