# Comparator kickback on the vth tap

## Symptom

With inn fed from a 300 kOhm source and nothing else on the node, the comparator
decided against inputs of 10 mV. With 4 pF on the tap the node still sits 1.9 mV
above its source when the comparator is clocked every cycle at 2 MHz.

## Cause

Each evaluation swings fp and fn by 1.8 V, and their gate-drain coupling moves the input
gates by a few femtocoulombs. A bare 300 kOhm tap recovers in microseconds, so the kick of
one decision is still there at the next. The average of those kicks is a DC current of
about 6 nA into the tap.

## Fix

The comparator itself is unchanged. The vth tap needs a decoupling capacitor of at least
4 pF, about the size of Crep on the other input, so that the kicks on the two inputs are
alike. The offset is measured at the pins, which includes this shift. Strobing only
once per calibration step, rather than every clock cycle, cuts the DC shift by the
same factor.

The comparator's inn is now the replica's ref, which the replica's level buffer drives from
vth while out integrates and which holds on two MIM plates (4 pF together) during reset. The kickback lands
on the buffer and the plates rather than on the poly tap, and vth carries only the buffer's
select switch.
