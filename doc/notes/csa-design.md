# Charge-sensitive amplifier

The CSA is a folded cascode with an `nfet_01v8_lvt` input device. Electrons on `in` make
the output X (`out`) rise from a baseline at the input VGS by about 12 mV/fC. Feedback is
Cf, two 164 fF MIM squares in series (81.9 fF at nominal), in parallel with a tracking-gate
PMOS reset of about 1 GOhm.

## Ports

| port | direction | at tt, 1.8 V |
|---|---|---|
| in | detector node | baseline 0.44 V (0.37 to 0.49 V over corners and crossings) |
| out | X, to the shaper coupling capacitor | baseline equal to in, plus a small leakage times 1.2 to 1.4 GOhm (up to 10 pA); 100 pA drives it to the rail (see Leakage) |
| ib | 2 uA sourced into the csa by `bias` | NMOS diode inside |
| irst | 100 nA sourced into the csa by `bias` | NMOS diode inside, ten 10 nA units |
| rst | preset, active high, full swing | closes 12 MOhm across Cf and shorts the bias filters |
| pre | precharge, active high, full swing | ties in and out to the input replica |
| vdd, vss | supply | 51 uA from vdd, plus ib |

## Amplifier

- Input device M1: W = 360 um, L = 0.5 um, 36 fingers, about 38 uA, gm 0.92 mS.
  Its drain is held by an LVT cascode (MCAS, gate on vnc) so that the fold node may follow vdd.
- Source: 12 units of `pfet_01v8` W = 11.5 um, L = 2 um, 4 uA each, mirrored from ib.
  Their gates sit on vbpf, behind 12 MOhm and 20 pF to vdd (660 Hz).
- Output branch: about 3.6 uA through the PMOS cascode MPC (W = 16, L = 1) and the NMOS
  cascode sink (MNC on four 1 uA units).
- The mirror gates of the output sink and the source leg sit behind 4 MOhm and 7.3 pF
  (5 kHz). The cascode gates carry their own MIM capacitors, 9 pF on vnc to vss and 5.5 pF on
  vpc to vdd, and vnc is fed from the filtered vbpf.
- Every filter resistor is shorted while `rst` is high, so the bias is settled when the
  preset ends. The vbp filter uses a transmission gate because vbp sits at 0.42 to 0.80 V,
  where a lone PMOS switch does not conduct.

## Reset, preset and precharge

- Reset: 5 units of `pfet_01v8_lvt` W = 0.42, L = 1 in series from X to in, wells on X. The
  gate rgate is tied to X by a 53 fF MIM and set by a replica of 14 parallel units of the same
  device, three fingers each, carrying irst/10, whose drains MCG holds one VGS below X (see
  the notes on the reset at fast and hot and on the charge of the reset stack). The stack was
  first nine units of W = 1, whose inner charge took 4% of a small step within 3 us.
- Preset: an NMOS switch (W = 0.84) from X to a 12 MOhm `res_high_po` string, with a half-size
  dummy and a 0.25 pF MIM on the string side. The string reaches in through a second switch
  (MSI) with its own half-size dummy. With both open the string floats, so its thermal noise no
  longer reaches in (`csa-bias-noise.md`).
- Precharge: a diode-connected copy of the input device (W = 40, 4 fingers) on 3.6 uA. While
  `pre` is high, X is switched to it directly and in through 100 kOhm, so the amplifier closes
  on its own input and in settles at its exact baseline (`csa-precharge-stability.md`).

## Results

Schematic, commit 79292a8. `csa` (1 fC, 5 pF) and `stab` through a scratch configuration that
holds the locked and crossing corners. X is loaded by Ca (0.40 pF) into Cb (0.63 pF), and the
CSA is biased from `bias`.

| figure | tt | slow_hot | slow_cold | fast_cold | limit |
|---|---|---|---|---|---|
| csa.decay_us | 87.7 | 95.5 | 104.1 | 81.9 | 45 to 180 |
| X step, mV/fC | 11.99 | 10.55 | 10.56 | 13.74 | |
| csa_pm_deg, 2 pF / 10 pF | 77.2 / 86.6 | 77.1 / 86.6 | 76.4 / 86.4 | 77.7 / 86.8 | 60 |
| csa_preset_pm_deg, 2 pF / 10 pF | 84.1 / 91.3 | 84.4 / 91.0 | 84.1 / 90.4 | 84.3 / 92.3 | 60 |
| csa_precharge_pm_deg, 2 pF / 10 pF | 97.4 / 98.3 | 97.2 / 98.2 | 99.7 / 99.1 | 96.8 / 98.1 | 60 |
| csa_gain_db | 85.7 | 84.0 | 86.1 | 85.5 | 80 |
| X from vdd at 260 kHz, dB | -29.1 | -29.9 | -30.5 | -28.0 | -26 (budget) |
| X peak at 60 fC, V above baseline | 0.724 | 0.636 | 0.636 | 0.830 | |
| return ramp after 60 fC, V/ms | 0.56 | 0.54 | 0.46 | 0.60 | |

A scratch start-up run (10 pF, `pre` from 2.5 to 4 us, `rst` until 27 us, ideal control edges)
gave in within 40 uV of vrep at the end of the precharge, an X step of 0.31 to 0.53 mV at
the preset release and X within 7 uV of its 60 us value at 42 us, at tt, slow_hot, slow_cold
and fast_cold.

The supply rejection comes from a scratch AC deck (`csa-supply-rejection.md`) and the ramp
from a scratch 1.5 ms transient after 60 fC, measured between 100 and 300 us. Noise is in
`csa-bias-noise.md`.

## Leakage

The channel is rated without detector leakage. The reset returns a current drawn from `in`
only up to a few tens of pA. Beyond that X runs to vdd, `in` falls below vss and the loop is
lost. A scratch DC sweep, not committed, of the `csa` bench's circuit at tt (bias and CSA
as at commit 7fb9079, X loaded by the shaper's Ca and Cb), with a DC current drawn from `in`
in place of the pulse and of the 100 GOhm detector, gave X above `in`:

| leakage | 5 pA | 10 pA | 20 pA | 30 pA | 40 pA | 50 pA and more (100 pA too) |
|---|---|---|---|---|---|---|
| X - in | 6.2 mV | 13.9 mV | 37.7 mV | 146 mV | 893 mV | X at 1.78 V, in at -0.08 V or lower |

The other corners were not swept. The return ramp after 60 fC in the table above, 0.46 to
0.60 V/ms, is about 38 to 49 pA on Cf's nominal 81.9 fF: the reset's largest current, seen
in the transient.
