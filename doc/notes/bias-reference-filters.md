# Reference filters on vcm and vbp

vcm (in `bias`) and the CSA's vbp line each pass through a `res_high_po` resistor into a MIM
capacitor. A switch shorts the resistor while the preset (`rst`, the channel's `csa_rst`) is
high, so the filter holds the settled level when the preset ends. vcm loads gates only, so
the filter resistor carries no DC current.

| line | resistor | capacitor | corner | switch |
|---|---|---|---|---|
| vcm | 12 MOhm, four 3240 um segments, W = 0.35 um | 5.5 pF to vss | 2.4 kHz | NMOS W = 0.84 um, half-size dummy on rstb |
| vbpf | 12 MOhm, four 3240 um segments, W = 0.35 um | 20 pF to vdd | 660 Hz | NMOS and PMOS transmission gate, W = 1 um |

## Corner above 10 Hz

The plan asks for a corner under 10 Hz. With `res_high_po` at about 0.93 kOhm per um
(W = 0.35 um), 10 Hz on 20 pF needs 800 MOhm, which is about 860 mm of poly. We kept the
same 12 MOhm as the CSA's preset string and chose the corners by noise instead, so the 10 Hz
figure is not met.

- vcm: the CR-RC2-weighted noise of vcm (tau = 0.9 us) fell from 214 uV to 3.6 uV rms at
  slow_hot (scratch `.noise` of `bias` with the CSA load, commits c709eee and 7991e0a). Scaled
  from the first channel's 1408 e-, vcm now gives about 23 e-, against the plan's 100 e-. This
  is an estimate, because the new shaper's gain from vcm to out was not simulated.
- vbp: see `csa-bias-noise.md` (44 e- for the vbp line at slow_hot).

The per-device summaries list thermal noise for every poly resistor (rbody and rhead of RF0
to RF3, R0 to R7 and RVB0 to RVB3), so the kit's resistor noise is modelled. The filter
resistors now set most of the remaining vcm noise.

## Failures met

- vcm did not settle within the preset with 20 pF. The string tap has about 275 kOhm to vss,
  so 20 pF gave a 5.5 us time constant on top of the bias start-up, and vcm was still 8 mV
  short of its final level at the preset release (tt). The filter then crept up by 8 mV with
  its 240 us time constant. At 5.5 pF vcm is within 5 uV at the release.
- The vbp switch was first a PMOS on rstb. vbp sits at 0.42 to 0.80 V over corners, so its VSG
  was below threshold and vbpf stayed 85 mV off vbp through the whole preset (tt). A
  transmission gate now shorts the resistor.
- A full-size dummy on vcm overcompensated and gave +50 uV at the release. The switch charge
  splits about evenly, so the switch is now W = 0.84 um with a W = 0.42 um dummy.

## Results

Scratch start-up deck (bias and csa, 10 pF, `rst` falling at 27 us with 2 ns edges), commit
79292a8.

| corner | vcm step at release, uV | vbpf step, uV | vbpf minus vbp after release, uV |
|---|---|---|---|
| tt | -13.6 | -18.3 | -143 |
| slow_hot | -3.0 | -13.8 | -95 |
| slow_cold | -3.2 | -17.6 | -91 |
| fast_cold | -49.7 | -21.4 | -215 |

Node A steps 4.7 mV per fC, so if vcm reaches the ladder with the gain of node A, a 50 uV
step is about 0.01 fC of equivalent charge.
