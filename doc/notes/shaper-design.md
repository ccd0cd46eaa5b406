# Shaper

The shaper is the leapfrog OTA-C form of the doubly terminated ladder in *Development and
Testing of an Advanced CMOS Readout Architecture dedicated to X-rays silicon strip detectors*
(Noulis, Siskos, Sarrabayrouse), section III, solved for a triple real pole:
R C1 = 0.404 tau, L/R = 1.907 tau, R C2 = 1.298 tau, R = 1/gm, tau = 0.9 us. From node A to
out it gives 2 x 1.298 s tau/(1 + s tau)^3. The states are V1 (C1), VL (the out node) and V2
(the capacitance simulator).

## Ports

| port | direction | function |
|---|---|---|
| in | input | X, the csa output, into Ca |
| out | output | positive pulse on vcm, 0.5 pF of the next stage is part of the VL capacitor |
| va | bias input | rest level of A (vcm - 0.14 V), nA at most |
| vcm | bias input | reference of the ladder, OTA wells only |
| ib | current drawn out by the dac | LVT PMOS diode, 1.14 V at 3.6 uA |
| rst | digital, active high | presets A to va and the bias gate of A |
| vdd, vss | supply | 88 uA at tt, code 32 |

`capsim` (a ib vdd vss) and `gain` (inp inn out vcm ib vdd vss) live in the same netlist. Their
ib is the gate line of the shaper's diode, not a current.

## Circuit

- Coupling: Ca 22.2 um and Cb 27.5 um square MIM plates give k = 0.390 with the node's
  parasitics.
- Bias of A: a string of 13 LVT PMOS (1/1 um, wells on A) from va to A. Its gate is preset on
  rst to one VSG below va by 14 diodes on a pA to nA sink, then floats on an 8 um MIM plate
  to A, so a rising A never turns the string on harder. The decay of A is about 26 ms.
- Ladder: gm_in (A against vcm) and gm_term (vcm against V1) are separate units. out carries
  2 VL, so the feedback from out into V1 and V2 is a half unit each (one mirror unit of the two
  that feed a full OTA).
- capsim: a follower unit drives y onto Cy, and two units inject 2 gm (y - a) into a. The
  impedance at a is 2 Cy in series with 1/(2 gm), and y is the capacitor voltage V2 exactly.
- Output section: gm8 is two units from V1 against V2, gm9 is half a unit on out. The series
  1/(2 gm) of the capsim supplies the other half of RL, so the total shape holds with gm9 at
  half a unit.
- Every OTA has its own mirror leg from the ib diode (LVT PMOS 8/4 um units, two per full OTA,
  no multiplier).

| capacitor | MIM (um) | node total, tt |
|---|---|---|
| C1 | 17.43 | 0.404 C_unit |
| Cout (in gain) | 37.23 | 1.907 C_unit with 0.5 pF next stage |
| Cy (in capsim) | 22.63 | C2 = V2 node plus 2 Cy = 1.298 C_unit |

C_unit = tau gm = 1.79 pF for gm = 1.99 uS at ib = 3.625 uA (0.548 uS/uA).

## Results

Schematic, tt unless stated, va = 0.66 V and vcm = 0.8 V from bench sources, out loaded with
0.5 pF. `benches/step.sp` holds an X step of 0.718 V (0.28 V at A) for 40 us.
`build/work/g2/stab.sp` and `build/work/g2/shaper_lin.sp` are the loop and linearity runs.

| figure | tt | slow_cold | fast_cold | slow_hot | limit |
|---|---|---|---|---|---|
| residue_pct, codes 0 and 63 | 0.84 | 1.48 | 0.70 | 0.93 | 1 |
| peaking time at code 0 (us) | 3.12 | 3.67 | 2.52 | 4.06 | |
| peaking time at code 63 (us) | 1.32 | 1.47 | 1.07 | 1.66 | |
| gain_pm_deg, gm9 loop | 89.9 | 90.1 | 89.8 | 90.0 | 60 |
| ring_pct, codes 0 and 63 | 0 | 0 | 0 | 0 | 1 |

At tt and code 32, A steps of 1/60, 10/60 and 60/60 of 0.28 V give peaks of 3.54, 35.2 and
207.9 mV. The 60 fC gain per volt at A is 1.56% below the 10 fC one. For the 60 fC step, A stays
within 0.660 to 0.940 V, V1 within 0.661 to 0.940 V and V2 within 0.662 to 0.941 V. A least-squares
fit of the step response to 2 x 1.298 s tau/(1 + s tau)^3 gives tau = 0.878 us, a residual of
0.5% of the peak and an amplitude 5.4% above the target (see shaper-gain-scale.md).

Not run yet: `.noise`, supply rejection, the shaper with the real bias and DAC, mismatch.
