# Replica reset with a five-transistor follower

## Symptom

With a five-transistor follower (PMOS input pair, tail of five times irep) holding out at
vr through a 0.5/0.15 NMOS switch, out sat 28 mV above the vr tap during reset, and
0.5 us after a 0.45 V excursion it was still 22 mV from its final value (replica
testbench, code 32, tt, with the stand-in ota used before ota.sch existed).

## Cause

During reset the ota keeps driving gm*vs (about 0.65 uA) into the follower. A
single-stage follower has an output resistance near 2/gm of its pair, which turned that
current into most of the offset, and the mirror's drain voltages differed by 0.14 V. The
small reset switch (gate overdrive about 1 V above a 0.8 V source) limited the discharge
of the 4 pF Crep.

## Fix

The follower is now two-stage (PMOS LVT pair on twice irep, NMOS common source on eight
times irep, 1.3 pF Miller capacitor), with the second stage at the current density of the
first stage's mirror so that no systematic offset remains. The switch is 2/0.15. With ota.sch, reset now
settles to within 0.002 mV in one cycle at every corner run, and out sits 0.2 to 0.3 mV
above the tap, most of it the ota current through the switch. The remaining offset scales with the code, so it belongs
to the systematic residue over corners. Its currents follow irep, so the buffer is off
whenever the DAC disables irep.
