# CSA at the crossing corners

We ran the CSA's two benches once, outside CI, at the corners that the specification's ranges
allow beyond the four locked ones. They ran through a scratch configuration that adds these
corners to the locked ones, on the schematic.

| corner | process | vdd | temp | passives |
|---|---|---|---|---|
| x_slow_cold_low | ss | 1.62 V | 0 C | low |
| x_fast_hot_lowvdd_high | ff | 1.62 V | 85 C | high |
| x_fast_hot_lowvdd_low | ff | 1.62 V | 85 C | low |
| x_fast_cold_high | ff | 1.98 V | 0 C | high |
| x_slow_hot_low | ss | 1.62 V | 85 C | low |

## Results

`csa` at commit 79292a8, `stab` at commit c760931 (the same netlists). Margins are in degrees,
at 2 pF and 10 pF.

| corner | decay_us | csa_pm_deg | csa_preset_pm_deg | csa_precharge_pm_deg | csa_gain_db |
|---|---|---|---|---|---|
| x_slow_cold_low | 82.0 | 77.3 / 86.7 | 84.6 / 92.9 | 95.9 / 98.0 | 86.1 |
| x_fast_hot_lowvdd_high | 88.8 | 77.8 / 87.0 | 84.5 / 91.0 | 98.4 / 98.5 | 80.6 |
| x_fast_hot_lowvdd_low | 70.4 | 78.6 / 87.4 | 85.1 / 93.7 | 94.5 / 97.4 | 80.6 |
| x_fast_cold_high | 103.7 | 76.8 / 86.5 | 83.7 / 90.1 | 100.3 / 99.2 | 85.6 |
| x_slow_hot_low | 75.6 | 77.9 / 87.0 | 85.0 / 93.9 | 93.1 / 97.0 | 83.9 |

Every figure meets its limit. The open-loop gain is the closest, 80.6 dB at ff, 85 C and
1.62 V against 80 dB. There X sits at 0.37 V and leaves the NMOS output cascode MNC 0.21 V
of VDS, so its output conductance sets the gain, and the rdrain sinks that follow X take
another 0.6 dB. A longer MNC (L = 2 um, W = 8 um) lowered its VGS and made this worse, and
stacked rdrain sinks halved the replica current, so neither was kept.

The decay at the crossing ff, 85 C, 1.62 V was 20.5 us (high passives) and 16.9 us (low
passives) before the reset fix in `csa-reset-tracking.md`.
