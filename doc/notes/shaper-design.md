# Shaper

The shaper is the leapfrog OTA-C form of the doubly terminated ladder in *Development and
Testing of an Advanced CMOS Readout Architecture dedicated to X-rays silicon strip detectors*
(Noulis, Siskos, Sarrabayrouse), section III, solved for a triple real pole:
R C1 = 0.404 tau, L/R = 1.907 tau, R C2 = 1.298 tau, R = 1/gm of one unit OTA, tau = 0.9 us.
The states are V1 (C1), out (2 VL) and V2 (the capacitance simulator). Every transconductance
is a whole number of identical units on identical mirror legs, so the ratios hold at every
corner and code.

## Ports

| port | direction | function |
|---|---|---|
| in | input | X, the CSA output, into Ca |
| out | output | positive pulse on vcm, carries 2 VL, 0.5 pF of the next stage is part of C_out |
| va | bias input | rest level of A, vcm - 0.14 V (0.41 V) |
| vcm | bias input | ladder reference, 0.55 V, gates only |
| ib | current drawn out by the DAC | LVT PMOS diode, itune = 0.625 uA at tt code 24 |
| rst | digital, active high | presets A to va and the gate of A's bias string |
| vdd, vss | supply | 95.1 uA at tt, code 24 |

`capsim` (a ib vdd vss) and `gain` (inp inn out vcm ib vdd vss) are in the same netlist. Their
ib is the gate line of the shaper's diode. `gain` keeps its vcm port but no longer uses it.

## Circuit

- Bias: the diode and every leg are one `pfet_01v8_lvt` 12/20 um device, so each of the eleven
  OTAs runs at itune. The replica must use the same device for its diode and its leg.
- Coupling: Ca = 0.40 pF from 37 vpp cells (04p4x04p6 m1m2m3 shieldl1), shield on A, and
  Cb = 0.88 pF MIM. With the shield's 68 fF and 0.05 pF of parasitics at A, k = 0.28 and X
  sees 0.28 pF. The vpp cell moves more than MIM at the cap corners, so k follows Cf (see the
  note on the gain at ff and 85 C).
- Bias of A: 13 `pfet_01v8_lvt` 1/1 um in series from va, wells on A, whose gate rides on A
  through an 8 um MIM square. The preset ties the gate to 14 parallel diodes one VSG below va
  through an NMOS switch in an isolated p-well on that level, which holds the gate there after
  the preset opens (see the note on the leakage of A's bias).
- Ladder: gm_in from A against vcm and gm_term on V1, one OTA each.
- Half node: out carries 2 VL, so the feedback into V1 and V2 needs half a unit. Xda and Xdb
  hold half = (out + vcm)/2 by instance count, and f1 and f2 are whole OTAs on half. The two
  OTAs see +-out/2 in opposite directions, so their nonlinearity cancels in the ratio.
- Output section: gm8 is two OTAs from V1 against V2. There is no gm9: the capsim's series
  1/gm_inj with one injector equals the whole of RL.
- capsim: two OTAs make y follow a on Cy and one OTA injects gm (y - a) into a, so
  M = 1/2 and C2 = Cy/2 in series with 1/gm. A third follower (M = 1/3) lowered the ENC by
  only about 2 e- for 8.5 uA and 9.6 pF more, so it was dropped.
- Loop capacitors: 2.5 pF on half and 1 pF on V2 (shaper-loop-margin.md).

| capacitor | MIM side (um) | node total at 30 MHz, tt |
|---|---|---|
| Ca | 14 | |
| Cb | 22 | A: 1.43 pF with Ca |
| C1 | 36.6 | V1: 2.92 pF (0.404 C_unit) |
| Cout (in gain) | 81.7 | out: 13.98 pF with the 0.5 pF load (1.907 C_unit) |
| Cy (in capsim) | 97.6 | y: 19.3 pF (C2 = 9.65 pF) |
| Ch | 35.2 | half |
| Cv2 | 22.2 | V2 |

C_unit = gm tau = 8.20 uS x 0.9 us = 7.38 pF at tt code 24. The first three node totals were
measured before the loop capacitors were added.

## Bias interface

| item | value |
|---|---|
| itune at tt, code 24 | 0.625 uA, so iu = 16.67 nA with itune = iu (13.5 + code) |
| diode and leg | `pfet_01v8_lvt` W = 12 um, L = 20 um, one device each, ratio 1:1 |
| C_unit | 7.38 pF at tt code 24 |

The unit's gm against the ib-pin current is in ota-design.md. gm moves by less than 7% over
the corners at one current, so the calibrated codes will sit much closer together than the
first cut's.

## Results

Schematic, va = 0.41 V and vcm = 0.55 V from bench sources, out loaded with 0.5 pF, commit
35c982e.

| figure | run | value | limit |
|---|---|---|---|
| out peak over A step, small step | scratch step deck, tt code 24 | 0.968 (0.960 to 0.988 over the four corners) | |
| peaking time, small step | same, tt code 24 | 1.87 us | |
| residue after 40 us, 60 fC, code 0 | `benches/step.sp`, four corners | 0.23 to 0.33% | 1% |
| residue after 40 us, 60 fC, code 63 | `benches/step.sp` | 2.11% tt, 6.66% slow_hot, 3.52% slow_cold, 0.74% fast_cold | 1% |
| peak at 60 fC, code 0 | `benches/step.sp`, four corners | 202 to 210 mV | |
| half and injector loop margin | `benches/stab.sp`, codes 0 and 63 | 66.4 deg at tt, 62.2 deg at fast_cold | 60 deg |
| same, codes 0 and 63 | scratch loop deck, four corners | 62.2 to 81.6 deg | 60 deg |
| ringing, codes 0 and 63 | `benches/stab.sp`, tt and fast_cold | 0% | 1% |
| supply | scratch step deck, tt code 24 | 95.1 uA | about 95 uA |
| ENC, shaper devices only | scratch CSA + shaper .noise | 740 e- at tt, 730 e- at slow_hot | |

The ENC estimate comes from a `.noise` run of the CSA with a 5 pF detector into the shaper, at
a fixed bias (0.74 uA at slow_hot), from 10 Hz to 100 MHz. The CSA's share in that deck is not
meaningful, because its reset gate was not preset there, so only the shaper's devices are
summed, and the sum is divided by the nominal 3.25 mV/fC instead of the deck's own gain. By
group at slow_hot: the injector and f2 292 e- each, gm_term 284, gm_in 280, the half pair 230
each, f1 205, gm8 125 each, the followers 108 each, legs and diode 18, A's bias 5. The budget
for these groups was about 470 e-.

At code 63 (1.275 uA) the units' gm ro at the rest level of V1 and V2 (vcm - 0.14 V) falls
below 500 and the slow corners' 60 fC peak grows to 248 to 283 mV, so the residue row is met
only at code 0 and fast_cold. Near the calibrated current the residue stays small: with a
0.073 V X step it was 0.45% at tt, 0.46% at slow_cold and 0.26% at fast_cold, but 2.4% at
slow_hot with 0.74 uA (scratch step deck).

## Crossings

`benches/step.sp` was run once at the crossing corners (schematic, commit 304d0b9 with three
followers, not part of CI). The residue, worst of codes 0 and 63, was 0.90% at ss, 1.62 V, 0 C with low passives,
1.75% at ff, 1.98 V, 0 C with high passives, 3.62% and 7.16% at ff, 1.62 V, 85 C with low and
high passives, and 4.22% at ss, 1.62 V, 85 C with low passives. The 60 fC peak stayed between
206 and 215 mV. The hot crossings miss for the same reason as slow_hot.
