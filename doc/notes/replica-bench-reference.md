# Replica testbench fed two DACs from one reference

## Symptom

The first replica runs gave 0.905 uS at code 32 with ota.sch, and 4.6 uS with the
stand-in ota, whose design value was 4 uS at 3.6 uA.

## Cause

The testbench holds two copies of the DAC and the replica, one with its output held for
the gm figures and one that integrates. Both DACs took iu from the same 50 nA source.
Their reference loops share the iu node, so each reference carried 25 nA and every unit
ran at half current. The ota saw about 1.8 uA at code 32 instead of 3.6 uA.

## Fix

Each DAC copy now has its own 50 nA source, and the testbench prints itune of the gm copy
at each code as a check of the bias. Every replica figure was taken again after the change.
