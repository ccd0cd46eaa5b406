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
| vdd, vss | supply | 103.7 uA at tt, code 24 |

`capsim` (a ib vdd vss) and `gain` (inp inn out vcm ib vdd vss) are in the same netlist. Their
ib is the gate line of the shaper's diode. `gain` keeps its vcm port but no longer uses it.

## Circuit

- Bias: the diode and every leg are one `pfet_01v8_lvt` 12/20 um device, so each of the twelve
  OTAs runs at itune. The replica must use the same device for its diode and its leg.
- Coupling: Ca = 0.40 pF and Cb = 0.92 pF MIM. With 0.05 pF of parasitics at A, k = 0.29 and
  X sees 0.28 pF.
- Ladder: gm_in from A against vcm and gm_term on V1, one OTA each.
- Half node: out carries 2 VL, so the feedback into V1 and V2 needs half a unit. Xda and Xdb
  hold half = (out + vcm)/2 by instance count, and f1 and f2 are whole OTAs on half. The two
  OTAs see +-out/2 in opposite directions, so their nonlinearity cancels in the ratio.
- Output section: gm8 is two OTAs from V1 against V2. There is no gm9: the capsim's series
  1/gm_inj with one injector equals the whole of RL.
- capsim: three OTAs make y follow a on Cy and one OTA injects gm (y - a) into a, so
  M = 1/3 and C2 = Cy/3 in series with 1/gm.
- Loop capacitors: 2 pF on half and 0.8 pF on V2 (shaper-loop-margin.md).

| capacitor | MIM side (um) | node total at 30 MHz, tt |
|---|---|---|
| Ca | 14 | |
| Cb | 21.3 | A: 1.37 pF with Ca |
| C1 | 36.6 | V1: 2.92 pF (0.404 C_unit) |
| Cout (in gain) | 81.7 | out: 13.98 pF with the 0.5 pF load (1.907 C_unit) |
| Cy (in capsim) | 118.8 | y: 28.6 pF (C2 = 9.5 pF) |
| Ch | 31.5 | half |
| Cv2 | 19.9 | V2 |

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
124c2d6.

| figure | run | value | limit |
|---|---|---|---|
| out peak over A step, small step | scratch step deck, tt code 24 | 0.929 (0.921 to 0.948 over the four corners) | |
| peaking time, small step | same, tt code 24 | 1.81 us | |
| residue after 40 us, 60 fC | `benches/step.sp`, tt | 2.11% (code 63), code 0 below 1% | 1% |
| residue after 40 us, 60 fC | `benches/step.sp`, slow_hot | 6.64% (code 63), 0.33% (code 0) | 1% |
| peak at 60 fC | `benches/step.sp`, tt | 206 mV (code 0), 205 mV (code 63) | |
| half and injector loop margin | scratch loop deck, four corners and codes 0 and 63 at tt | 62.5 to 76.4 deg | 60 deg |
| supply | scratch step deck, tt code 24 | 103.7 uA | about 95 uA |
| ENC, shaper devices only | scratch CSA + shaper .noise, normalized to 3.25 mV/fC | 717 e- at tt, 708 e- at slow_hot | |

The ENC estimate comes from a `.noise` run of the CSA with a 5 pF detector into the shaper, at
a fixed bias, from 10 Hz to 100 MHz. The CSA's share in that deck is not meaningful, because its
reset gate was not preset there, so only the shaper's devices are summed, and the sum is
divided by the nominal 3.25 mV/fC. By group at slow_hot: f2 and the injector 290 e- each,
gm_term 273, gm_in 269, the half pair 227 each, f1 198, gm8 121 each, the followers 72 each,
legs and diode 18, A's bias 5.

The residue at code 63 comes from the units' low gm ro at the rest level of V1 and V2
(vcm - 0.14 V), worst at high current and at 85 C. Near the calibrated current, with a
0.073 V X step (about 6 fC), the residue was 0.48% at tt, 0.51% at slow_cold, 0.25% at
fast_cold and 2.5% at slow_hot with 0.74 uA (scratch step deck).
