# OTA input capacitance

Symptom: the ladder nodes carried 0.6 to 1.1 pF of parasitic capacitance, more than the
0.7 pF that V1 needs in all, and V2 had 1.06 pF with no MIM on it.

Cause: the n-well input sees the gate-to-bulk and junction capacitance of the whole pair. With
30/3 and 6/3 um devices each input was about 0.2 pF, and V2 has five inputs on it.

Fix: pair devices of 2/1 um (wide side 10/1 um in five fingers), about 30 fF for each input.
The ladder's MIM values are set from the node capacitances measured in an AC run at 10 MHz,
parasitics included. The well-to-substrate capacitance of a drawn layout is not in the
schematic and will have to be taken out of the MIM values after extraction.
