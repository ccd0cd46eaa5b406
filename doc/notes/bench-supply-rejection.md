# Supply rejection bench: detector source

## Symptom

The first psrr run printed a rejection of -105 dB, with X at 7e6 V in the AC solution.

## Cause

The fixed-code fixture gave the detector's charge source `ac 1` for the noise bench. In the
supply run that source injected 1 A of AC current into the CSA input alongside the 1 V on the
supply.

## Fix

The charge source takes its AC value from a parameter that only the noise bench sets to 1.
The psrr bench then gives 39.9 dB at tt (schematic).
