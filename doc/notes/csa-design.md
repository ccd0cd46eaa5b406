# Charge-sensitive amplifier

The CSA is a folded cascode with an `nfet_01v8_lvt` input device. Electrons on `in` make
the output X (`out`) rise from a baseline at the input VGS by about 12 mV/fC. Feedback is
Cf, two 164 fF MIM squares in series (81.9 fF at nominal), in parallel with a tracking-gate
PMOS reset of about 1.1 GOhm.

## Ports

| port | direction | at tt, 1.8 V |
|---|---|---|
| in | detector node | baseline 0.44 V (0.42 to 0.49 V over corners) |
| out | X, to the shaper coupling capacitor | baseline equal to in, plus leakage times 1.1 GOhm |
| ib | 2 uA sourced into the csa by `bias` | NMOS diode inside |
| irst | 100 nA sourced into the csa by `bias` | NMOS diode inside |
| rst | preset, active high, full swing | closes 12 MOhm across Cf |
| pre | precharge, active high, full swing | ties in and out to the input replica |
| vdd, vss | supply | 51 uA from vdd, plus ib |

## Amplifier

- Input device M1: W = 360 um, L = 0.5 um, 36 fingers, about 38 uA, gm 0.92 mS.
  Its drain is held by an LVT cascode (MCAS, gate on vnc) so that the fold node may follow vdd.
- Source: 12 units of `pfet_01v8` W = 11.5 um, L = 2 um, 4 uA each, mirrored from ib.
  The NMOS leg that sets their gate is cascoded (MNPC, gate on ib).
- Output branch: about 3.6 uA through the PMOS cascode MPC (W = 16, L = 1) and the NMOS
  cascode sink (MNC on four 1 uA units).
- The mirror gates of the output sink and the source leg sit behind a 4 MOhm and 1.8 pF
  filter (20 kHz). The filter is bypassed while `pre` is high, so the bias is settled before
  precharge ends.

## Reset, preset and precharge

- Reset: 13 units of `pfet_01v8_lvt` W = 1, L = 1 in series from X to in, wells on X. Their
  gate sits one VSG below X, set by 14 parallel units of the same device carrying irst/10
  (10 nA), and is tied to X by a 53 fF MIM. Series and parallel units of one device keep the
  resistance ratio fixed over corners.
- Preset: an NMOS switch (W = 0.84) from X to a 12 MOhm `res_high_po` string into in, with a
  half-size dummy on the switch side and a 0.25 pF MIM there so the channel charge splits
  evenly.
- Precharge: a diode-connected copy of the input device (W = 40, 4 fingers) on 3.6 uA. While
  `pre` is high, both in and X are switched to it, so the amplifier closes on its own input and
  in settles at its exact baseline.

## Results

Schematic, `signoff sim` on `build/work/g1/dev.toml`.

| figure | tt | slow_cold | fast_cold | slow_hot | limit |
|---|---|---|---|---|---|
| csa.decay_us (1 fC, 5 pF) | 95.6 | 137.1 | 77.6 | 109.1 | 45 to 180 |
| X step per fC (1 fC, 5 pF), mV | 12.04 | 10.66 | 13.81 | 10.49 | |
| csa_pm_deg, 2 pF / 10 pF | 74.2 / 84.1 | 73.2 / 83.8 | 73.6 / 83.6 | 75.7 / 84.8 | 60 |
| csa_preset_pm_deg, 2 pF / 10 pF | 77.7 / 90.0 | 76.7 / 88.5 | 77.4 / 88.6 | 79.0 / 89.8 | 60 |
| open-loop gain at 10 Hz, dB | 86.5 | 87.1 | 86.4 | 84.4 | 80 |
| X from vdd at 260 kHz, dB | -29.0 | -26.4 | -29.2 | -26.7 | -26 (budget) |
| X peak at 60 fC, V | 1.167 | 1.126 | 1.271 | 1.056 | |
| return ramp after 60 fC, V/ms | 0.68 | 0.44 | 0.80 | 0.62 | |

The return ramp corresponds to a saturated reset current of about 55 pA at tt, not 24 pA.
The series stack saturates at a higher current than a single long device of the same
small-signal resistance.

The start-up at 10 pF is covered in `csa-startup.md`. Noise was not simulated.
