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

`csa` at commit 7991e0a, `stab` at commit 2c1db3e (the same CSA and bias netlists as far as
the CSA loop is concerned). Margins are in degrees, at 2 pF and 10 pF.

| corner | decay_us | csa_pm_deg | csa_preset_pm_deg | csa_precharge_pm_deg | csa_gain_db |
|---|---|---|---|---|---|
| x_slow_cold_low | 85.2 | 77.0 / 86.9 | 84.6 / 93.0 | 96.0 / 98.0 | 87.2 |
| x_fast_hot_lowvdd_high | 92.6 | 77.1 / 86.5 | 84.2 / 90.6 | 98.4 / 98.5 | 81.2 |
| x_fast_hot_lowvdd_low | 73.2 | 77.8 / 86.8 | 84.8 / 93.2 | 94.6 / 97.4 | 81.2 |
| x_fast_cold_high | 108.0 | 76.1 / 85.9 | 83.4 / 89.8 | 100.3 / 99.2 | 86.7 |
| x_slow_hot_low | 78.7 | 77.2 / 86.4 | 84.7 / 93.4 | 93.1 / 97.0 | 84.8 |

Every figure meets its limit. The open-loop gain is the closest, 81.2 dB at ff, 85 C and
1.62 V against 80 dB. There X sits at 0.37 V and leaves the NMOS output cascode MNC 0.21 V
of VDS, so its output conductance sets the gain. A longer MNC (L = 2 um, W = 8 um) lowered
its VGS and made this worse, so the cascode was left as it is.

The decay at the crossing ff, 85 C, 1.62 V was 20.5 us (high passives) and 16.9 us (low
passives) before the reset fix in `csa-reset-tracking.md`.
