# Cocara

Cocara is one charge-sensitive readout channel for an X-ray silicon-strip chip on SKY130
(sky130A, at transistor level). A folded-cascode charge-sensitive amplifier (CSA) drives a
CR-RC2 shaper built as a leapfrog OTA-C ladder with a grounded capacitance simulator and a
gain-of-two output section. At start-up a successive-approximation search trims the bias of
every shaper transconductor through a 6-bit current DAC, against a replica gm-C integrator and
a StrongARM comparator, so that the channel peaks at 1.8 us. The channel reads 2 to 10 pF
strips, runs from 1.62 to 1.98 V over 0 to 85 C and gives about 3.3 mV/fC.

```
 in --+--[csa]-- X --Ca-- A --[leapfrog ladder: gm_in, gm_term, C1 | out node | capsim]--[gm8/gm9]-- out
      Cdet        |       |                                                                 0.5 pF next stage
  electrons       |       Cb, gigaohm tracking-gate bias to va, preset
 iref --[bias]-- ib_csa irst iu vcm va vsp vsn vr vth
 clk rst_n --[cal_fsm]-- code[5:0] --[dac]-- itune --> every shaper OTA
                  ^  rep_rst chop cmp_clk csa_rst csa_pre iu_start cal_done     irep --> replica
                  +-- q --[comparator]<--[replica: one OTA integrating vs on Crep]
```

Leaf cells are xschem schematics (`xschem/`), the levels above are SPICE (`spice/`), the
calibration logic is SystemVerilog (`rtl/`), and the real-number model is in `model/`.
The logic runs inside the channel's transient as a d_cosim instance built by Verilator, and
every digital line passes through a `sky130_fd_sc_hd__buf_2` at transistor level.

## Results

Every figure below comes from the schematic (no block is drawn yet), from the whole
`signoff run signoff/cocara.toml` that `.ci/run` made on a clean clone of commit 5b9a6cb with
an empty HOME. Its verdict was SIGNOFF OPEN: 65 tests passed, the lock compared equal, the
three planted faults failed their rows, and every row that failed stands in `signoff/pending`.
The whole `.ci/run` took 23.1 min with the machine to itself. Every other figure was the same in
the CI run of commit b124475 and in a signoff run of commit a289c46. In those runs the model
figure was 0.09 to 0.17%, before its shaper deck got its own DAC start line. Where a row is judged at several corners, the worst value and its corner are
given, with the spread. ENC is an estimate from `.noise` with the DAC held at its calibrated
code and the clock stopped, since ngspice has no periodic noise analysis.

| figure | worst, where | spread over corners | limit | status |
|---|---|---|---|---|
| pulses in window (1, 10, 60 fC), 5 pF | 3 of 3 | 3 at every corner | 3 | met |
| pulses in window, 10 pF | 3 of 3 | 3 at every corner | 3 | met |
| peaking time, 10 fC, 5 pF | 1.742 us, slow_cold | 1.742 to 1.794 us | 1.692 to 1.908 | met |
| peaking time, 10 mismatch samples | 1.926 us, tt sample 1 | 1.789 to 1.926 us, codes 20 to 28 | 1.692 to 1.908 | pending |
| out rest level against vcm, 10 mismatch samples | 22.3 mV, tt sample 7 | 12.4 mV sigma | 90 mV, 30 mV sigma | met |
| calibration | 62 cycles | codes 14 to 45 | 64 | met |
| conversion gain, 10 fC | 3.747 mV/fC, fast_cold | 2.855 to 3.747 mV/fC | 2.805 to 3.795 | met |
| ENC, 5 pF | 1041 e- rms, slow_hot | | 600 | pending |
| INL over 0 to 60 fC | 0.13%, tt | 0.08 to 0.13% | 2% | met |
| undershoot after 60 fC | none (-0.44%), slow_cold | | 8% | met |
| supply rejection at 260 kHz | 34.8 dB, slow_hot | 34.8 to 36.9 dB | 30 dB | met |
| power after calibration, clock stopped | 288 uW, tt | | 300 uW | met |
| start-up to a settled output, 5 and 10 pF | 30.8 us | 30.8 us at every corner | 40 us | met |
| CSA phase margin, 2 and 10 pF | 76.5 deg, slow_cold, 2 pF | 76.5 to 87.0 deg | 60 deg | met |
| CSA phase margin, preset closed | 84.2 deg, slow_cold, 2 pF | 84.2 to 92.8 deg | 60 deg | met |
| CSA phase margin, precharge closed | 96.7 deg, fast_cold, 2 pF | 96.7 to 99.7 deg | 60 deg | met |
| CSA open-loop gain | 84.1 dB, slow_hot, 2 pF | 84.1 to 85.9 dB | 80 dB | met |
| CSA decay constant | 162 us, slow_cold | 125 to 162 us | 45 to 180 us | met |
| output section phase margin | 77.8 deg, fast_cold | 77.8 to 81.6 deg | 60 deg | met |
| shaper ringing, codes 0 and 63 | 0% | | 1% | met |
| model against transistors, 10 fC peak | 0.26%, fast_cold | 0.10 to 0.26% | 5% | met |
| unit OTA offset, 20 instances | 2.41 mV sigma | | 3 mV | met |
| unit OTA gm per supply current | 0.877 uS/uA, slow_hot | 0.877 to 1.002 uS/uA | 0.8 | met |
| unit OTA noise factor | 15.9, fast_cold | 14.3 to 15.9 | 15 | pending |
| unit OTA gm ro | 464, slow_hot | 464 to 2003 | 3000 | pending |
| logic bench, reset test | 64 codes, 0 failures, 0 unknown outputs | | | met |
| OpenROAD flow of the logic | 0 violations, hold slack 0.137 ns | | 0, 0 ns | met |

At tt the search ends at code 26 and the 10 fC pulse peaks at 1.780 us with 3.247 mV/fC.
The three planted faults (logic, CSA feedback plates, CSA reset string) each fail their row.
The rows that are not met stand in `signoff/pending` with their figures and reasons. The
largest are the ENC, one mismatch sample's peaking time, and the unit's noise factor,
output resistance and linearity. The noise bench writes a group summary of the per-device
contributions to `noise_groups.txt` in its run folder and log. At tt (noise bench,
`signoff sim` of commit 4d37acd, schematic) the largest groups are the bias block's vcm and
va with 459 e-, the capsim with 355 e-, and each shaper unit with 213 to 312 e-. The pulse
bench prints each sample's code, gain and out's rest level against vcm.

This channel carries the quiet gate-driven unit OTA, the shaper rescaled around it, the
chopped replica, the DAC at iu (13 + code), the CSA's reset bias that tracks at fast and
hot, and the filtered references. These were first merged in commit bdfea93, then reverted
when the transient stalled at power-up. The stall, five start-up and calibration faults and
the charge dependence of the gain were then fixed. The design review rows C5 to C11 and
these notes give the cause and fix of each:
- the note on the merged channel's run time
- the notes on its start-up and calibration
- the note on the DAC's start line
- the note on the gain spread
- the note on the charge of the reset stack

![main bench at tt](doc/main_tt.png)

The plot is made by `tools/plot_main.py` from the main bench's record at tt, 5 pF, in the
signoff run of commit a289c46.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and that this machine
provides (`signoff help`). Its configuration is `signoff/cocara.toml`, which includes the
locked limits `signoff/cocara.limits.toml`. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Building and testing

The machine image provides ngspice 45, xschem, Icarus Verilog, Verilator, Yosys, OpenROAD
with its flow scripts, and the sky130A PDK under `PDK_ROOT`. Debian's `python3-pytest` and
`python3-matplotlib` are installed by `.ci/run`.

| command | what it does |
|---|---|
| `make netlist` | netlists the xschem leaf cells into `build/netlist/` and joins the shaper's SPICE levels |
| `make rtl` | builds the d_cosim library of the calibration logic |
| `make test` | the project's tests (`python3 -m pytest -q tests`), the test command of CI |
| `make sim` | the main bench at tt, and `doc/main_tt.png` of out, X and cal_done |
| `make model` | compiles the real-number model and its testbench |
| `bash .ci/run` | CI: builds, tests, `signoff run signoff/cocara.toml`, prints `signoff/pending` |

Measured times on this machine (8 cores), each a wall time on one thread with eight runs
sharing the cores, from the signoff run of commit a289c46: main 3.0 to 3.7 min, pulse 2.0 to
2.5 min, stab 2.6 to 3.7 min, inl 3.4 to 4.0 min, model 3.3 to 4.0 min, noise 2.3 min, psrr
1.8 to 2.2 min, flow 1.7 min, ota 0.7 to 1.1 min, replica 0.7 to 0.9 min, step 0.3 min,
ota_offset and csa under 0.2 min. The whole spec group took 18.2 min and the three planted
faults 6.0 min more. Each bench's `minutes` is about three times its time. Stab, inl and model
are longer than the 3 minutes that a bench should take on one thread. Inl and model each run
several decks one after another.

## Documents

- `doc/design_review.rst` keeps the failing cases found in the plan and their fixes.
- `doc/notes/` holds one note for each design failure met, with its cause and fix.
