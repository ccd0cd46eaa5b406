# Charge-sensitive amplifier

The CSA is a folded cascode with an `nfet_01v8_lvt` input device. Electrons on `in` make
the output X (`out`) rise from a baseline at the input VGS by about 12 mV/fC. Feedback is
Cf, two 164 fF MIM squares in series (81.9 fF at nominal), in parallel with a tracking-gate
PMOS reset of about 1.1 GOhm.

## Ports

| port | direction | at tt, 1.8 V |
|---|---|---|
| in | detector node | baseline 0.44 V (0.37 to 0.49 V over corners and crossings) |
| out | X, to the shaper coupling capacitor | baseline equal to in, plus leakage times 1.1 GOhm |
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

- Reset: 9 units of `pfet_01v8_lvt` W = 1, L = 1 in series from X to in, wells on X. The gate
  rgate is tied to X by a 53 fF MIM and set by a replica of 14 parallel units of the same
  device whose drains are held low (`csa-reset-tracking.md`).
- Preset: an NMOS switch (W = 0.84) from X to a 12 MOhm `res_high_po` string, with a half-size
  dummy and a 0.25 pF MIM on the string side. The string reaches in through a second switch
  (MSI) with its own half-size dummy. With both open the string floats, so its thermal noise no
  longer reaches in (`csa-bias-noise.md`).
- Precharge: a diode-connected copy of the input device (W = 40, 4 fingers) on 3.6 uA. While
  `pre` is high, X is switched to it directly and in through 100 kOhm, so the amplifier closes
  on its own input and in settles at its exact baseline (`csa-precharge-stability.md`).

## Results

Schematic, commit 7991e0a. `csa` (1 fC, 5 pF) and `stab` through a scratch configuration that
holds the locked and crossing corners. X is loaded by Ca (0.40 pF) into Cb (0.63 pF), and the
CSA is biased from `bias`.

| figure | tt | slow_hot | slow_cold | fast_cold | limit |
|---|---|---|---|---|---|
| csa.decay_us | 91.0 | 99.1 | 107.3 | 85.6 | 45 to 180 |
| X step, mV/fC | 12.01 | 10.57 | 10.55 | 13.76 | |
| csa_pm_deg, 2 pF / 10 pF | 76.4 / 86.1 | 76.4 / 86.2 | 76.1 / 86.5 | 76.8 / 86.2 | 60 |
| csa_preset_pm_deg, 2 pF / 10 pF | 83.8 / 90.9 | 84.2 / 90.7 | 84.1 / 90.6 | 83.9 / 91.9 | 60 |
| csa_precharge_pm_deg, 2 pF / 10 pF | 97.4 / 98.3 | 97.2 / 98.2 | 99.8 / 99.1 | 96.8 / 98.1 | 60 |
| csa_gain_db | 86.8 | 84.8 | 87.2 | 86.7 | 80 |

A scratch start-up run (10 pF, `pre` from 2.5 to 4 us, `rst` until 27 us, ideal control edges)
gave in within 40 uV of vrep at the end of the precharge, an X step of 0.31 to 0.53 mV at
the preset release and X within 7 uV of its 60 us value at 42 us, at tt, slow_hot, slow_cold
and fast_cold.

The return ramp after a large pulse and the supply rejection were not rerun after these
changes.
