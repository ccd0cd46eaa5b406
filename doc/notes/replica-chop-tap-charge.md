# Chopped swing short with high-impedance input taps

## Symptom

With vsp and vsn fed through 300 kOhm each, as the replica testbench had them, the chopped
swing at code 32 was 1.05% shorter than the offset-free swing at tt without any mismatch
(replica testbench, commit cef5c04 before the bench change, schematic). The whole loss came in
the first 50 ns after the chop edge, where vs at the pins fell to -0.138 V and recovered.

## Cause

At the chop edge each pair gate moves from one tap to the other. The charge that the gates and
their sources need (about 54 fF on each tap, from the recovery time) comes from the taps, so vs
sags and recovers through the tap resistance. The lost integral is that charge times the
resistance between the taps, and it is paid at every chop edge. Over a calibration the same
charge is a mean current of about 8 nA between the taps, so filter capacitors on vsp and vsn
do not remove it.

## Fix

Nothing in the replica. The testbench now feeds vsp and vsn through 40 kOhm each, which is
close to the 75 kOhm of string between the two taps in the first-cut bias block, and the
chopped swing then lands 0.09% short at tt (commit cef5c04). The bias block must keep the
resistance between vsp and vsn, including any filter resistor left in series during
calibration, near that value. Each 100 kOhm more between the taps costs roughly 0.2% of
peaking time.
