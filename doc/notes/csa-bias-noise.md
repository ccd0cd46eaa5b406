# CSA noise from its bias lines and preset string

The first channel's noise run at slow_hot gave 797 e- from the CSA's PMOS source gate line
(the vbp line). We repeated the CSA part alone with a per-device `.noise` summary to find
every path, then filtered them.

## Method

The scratch deck holds `bias` and `csa` at slow_hot, a 5 pF detector, the shaper's input
load on X, and an ideal CR-RC2 weighting of X with tau = 0.9 us built from noiseless
elements. The peak of the weighted 1 fC response gives the volts per electron, and
`noise v(w6) Iin dec 20 10 100meg 1` gives each device's integrated contribution. These are
estimates. The ideal weighting stands in for the shaper and no OTA noise is included. The
method gave 784 e- for the vbp line of the first cut, against 797 e- from the channel's noise
bench.

## Symptom

The first cut (commit c709eee) gave 1150 e- from the CSA alone. Its largest groups were:

| group | e- |
|---|---|
| vbp line (MNP0 to MNP3, MPB) | 784 |
| ib filter resistor RF and the ib diode | 700 |
| preset string RP0 to RP3 | 318 |
| bias block | 255 |
| sinks and cascode bias | 179 |
| input device M1 | 153 |

## Cause

- The vbp line and the cascode gate lines had no filter, and the ib filter (4 MOhm, 1.8 pF)
  cut off at 20 kHz, inside the shaper's band.
- The noise of vnc reaches the input through MCAS. M1 runs at L = 0.5 um with gm/gds near 57,
  so any noise on its drain appears at the input divided by only 57. The diode MNCB
  (W = 0.42 um, L = 3.5 um) is small and its 1/f noise dominates vnc.
- The preset string is 12 MOhm from in to a node held by a 0.25 pF MIM. At the shaper's
  frequencies that capacitor is an AC ground, so the open preset still puts 4kT/(12 MOhm) of
  parallel noise on in.

## Fix

- vbp feeds the source units through 12 MOhm and 20 pF to vdd (660 Hz), and vnc now takes its
  current from the filtered line.
- MIM capacitors on the cascode gates (9 pF on vnc, 5.5 pF on vpc), and the ib filter at
  7.3 pF (5 kHz).
- A second switch (MSI) opens the preset string at in, so the string floats when the preset is
  open.
- All filters are shorted while `rst` is high. A first attempt bypassed the ib filter only
  while `pre` was high, and at 7.3 pF the filter had not settled by the end of the precharge.
  X then moved by 13 mV at the preset release (tt, scratch start-up deck).

## Results

Same method, commit 79292a8, slow_hot, 5 pF.

| group | e- |
|---|---|
| input device M1 | 147 |
| sinks and cascode bias (MNCB 79, MNV 46, each MNS 41) | 130 |
| source units MPS0 to MPS11 | 100 |
| vbp line | 44 |
| reset stack | 26 |
| ib filter resistor and ib diode | 20 |
| bias block | 7 |
| preset string | 0 |
| CSA total | 227 |

The bias lines together (vbp, ib, cascode gates, sinks and the bias block) give about 135 e-
against the plan's 150 e-, and the input device 147 e- against 150 e-. A larger MNCB would
lower the vnc term further.
