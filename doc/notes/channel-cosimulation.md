# Channel: co-simulation of the logic

## Symptom

In mismatch sample 8 of the pulse bench at tt, with the logic run in Icarus through
d_cosim, cal_done rose 30 cycles after reset release instead of 56, and the output then
sat at 1.06 V with a 3.5 us peaking time.

## Cause

Two things were mixed in that run. Reruns of the same deck by hand finished at 56 cycles
with a normal peak, but they ran ngspice without the compatibility mode that signoff sets
(`hs a`), so they are no evidence about the logic. With the logic in Verilator, sample 8 in
the CI run counts 56 cycles, and the broken peak (3.47 us, 5.1 mV/fC) remains. The peak is
therefore a property of that sample, which fits the replica's offset (see the pending row of
peaking_time_mismatch). The early end under Icarus was not reproduced and its cause is not
known.

## Fix

The channel runs the logic through Verilator (`ngspice vlnggen`), which is compiled into the
d_cosim library and runs in the ngspice process. The Icarus bench of the logic and its reset
test are unchanged. Reruns of signoff's decks by hand need `set ngbehavior=hsa` to match.

## Wrapper

The wrapper has one input vector (clk, rst_n, q) and one output vector, code[5:0], rep_rst,
chop, cmp_clk, csa_rst, csa_pre, iu_start and cal_done from bit 12 down to bit 0, because vlnggen
reorders the ports of a module that has more. `channel.sp` bridges the bits in the same order.
