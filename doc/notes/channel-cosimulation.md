# Channel: co-simulation of the logic

## Symptom

In one of ten mismatch samples of the pulse bench at tt, cal_done rose 30 cycles after reset
release instead of 56, and the output then sat at 1.06 V. The same deck, rerun alone and
in six parallel copies, finished at 56 cycles every time.

## Cause

Not found. The logic then ran in Icarus through d_cosim, which runs the Verilog simulator
beside ngspice and hands events across. The run was made while the machine carried about
twelve other simulations.

## Fix

The channel now runs the logic through Verilator (`ngspice vlnggen`), which is compiled into
the d_cosim library and runs in the ngspice process. The Icarus bench of the logic and its
reset test are unchanged. The anomaly has not been seen again, but it was never reproduced,
so the cause stays open.
