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
                  ^  rep_rst cmp_clk csa_rst csa_pre cal_done     irep --> replica
                  +-- q --[comparator]<--[replica: one OTA integrating vs on Crep]
```

Leaf cells are xschem schematics (`xschem/`), the levels above are SPICE (`spice/`), the
calibration logic is SystemVerilog (`rtl/`), and the real-number model is in `model/`.
The logic runs inside the channel's transient as a d_cosim instance built by Verilator, and
every digital line passes through a `sky130_fd_sc_hd__buf_2` at transistor level.

## Results

Every figure below comes from the schematic (no block is drawn yet), from the whole
`signoff run signoff/cocara.toml` that `.ci/run` made on a clean clone of commit d07a511
(verdict SIGNOFF OPEN). Where a row is judged at several corners, the worst value and its
corner are given, with the spread. ENC is an estimate from `.noise` with the DAC held at its
calibrated code and the clock stopped, since ngspice has no periodic noise analysis.

| figure | worst, where | spread over corners | limit | status |
|---|---|---|---|---|
| pulses in window (1, 10, 60 fC) | 3 of 3 | 3 at every corner | 3 | met |
| peaking time, 10 fC, 5 pF | 1.856 us, fast_cold | 1.746 to 1.856 us | 1.692 to 1.908 | met |
| peaking time, 10 mismatch samples | 3.43 us, tt sample 8 | 1.43 to 3.43 us | 1.692 to 1.908 | pending |
| out rest level against vcm, 10 mismatch samples | 287 mV, tt sample 8 | -141 to 287 mV, 140 mV sigma | 90 mV, 30 mV sigma | pending |
| calibration | 56 cycles | codes 20 to 63 | 64 | met |
| conversion gain, 10 fC | 2.89 mV/fC, slow_hot | 2.89 to 3.69 mV/fC | 2.805 to 3.795 | met |
| ENC, 5 pF | 4100 e- rms, slow_hot | | 600 | pending |
| INL over 0 to 60 fC | 0.40%, slow_cold | 0.19 to 0.40% | 2% | met |
| undershoot after 60 fC | none (-0.37%), tt | | 8% | met |
| supply rejection at 260 kHz | 35.0 dB, slow_cold | 35.0 to 39.9 dB | 30 dB | met |
| power after calibration, clock stopped | 273 uW, tt | | 300 uW | met |
| start-up to a settled output | 29.7 us, fast_cold | 29.4 to 29.7 us | 40 us | met |
| CSA phase margin, 2 and 10 pF | 73.2 deg, slow_cold, 2 pF | 73.2 to 84.8 deg | 60 deg | met |
| CSA phase margin, preset closed | 76.7 deg, slow_cold, 2 pF | 76.7 to 90 deg | 60 deg | met |
| CSA decay constant | 77.6 us, fast_cold | 77.6 to 137 us | 45 to 180 us | met |
| output section phase margin | 89.8 deg, fast_cold | | 60 deg | met |
| shaper ringing, codes 0 and 63 | 0% | | 1% | met |
| model against transistors, 10 fC peak | 1.7%, slow_hot | 0.3 to 1.7% | 5% | met |
| logic bench, reset test | 64 codes, 0 failures, 0 unknown outputs | | | met |
| OpenROAD flow of the logic | 0 violations, hold slack 0.138 ns | | 0, 0 ns | met |

At tt the search ends at code 38 and the 10 fC pulse peaks at 1.776 us with 3.27 mV/fC.
The rows that are not met stand in `signoff/pending` with their figures and reasons. The
largest are the ENC and the peaking time and rest level under mismatch. The noise bench
writes a group summary of the per-device contributions to `noise_groups.txt` in its run
folder and log: at tt (commit 16f7511, schematic) the capsim gives 2636 e-, the bias block
1400 e-, the CSA bias lines 1116 e- and each shaper unit 365 to 865 e-. The pulse bench
prints each sample's code, gain and out's rest level against vcm.

The blocks that answer these rows (a gate-driven unit OTA, the shaper rescaled around it, a
chopped replica with a `chop` line from `cal_fsm`, the DAC at iu (13 + code), the CSA's reset
bias that tracks at fast and hot, and filtered references) were built block by block and
merged in commit bdfea93, then reverted because the merged channel stalled at power-up.
The commits up to 4d37acd, on top of that merge, fix the stall and five start-up faults.
The last of these was the DAC's start switch, which was still driven by the held precharge,
so at fast_cold the search ended at code 1.

That channel, run with `signoff sim` and in scratch copies of the main bench on the schematic,
at 5 pF:
- The search ends at codes 12 to 41, and the 10 fC pulse peaks from 1.797 to 1.857 us over
  the four corners.
- INL is 0.20% and the model agrees within 0.11% at tt.
- ENC is 915 e- at tt and 1081 e- at slow_hot.
- Its gain still misses the window at the slow corners, so it has not replaced the landed
  channel. The highest pulse (60 fC at fast_cold) and the lowest (1 fC at slow_hot) differ
  by 1.360 times, against the window's 1.353.

Where the figures come from:
- `doc/notes/channel-integration-runtime.md` and `doc/notes/channel-startup-and-calibration.md`
  for the stall and the start-up faults
- `doc/notes/channel-dac-start-line.md` for the DAC's start switch
- `doc/notes/channel-gain-spread.md` for the gain window

![main bench at tt](doc/main_tt.png)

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

Measured times on this machine (8 cores): the main bench takes 1 min 40 s on one thread at
tt, and the whole of `.ci/run` on a clean clone of commit 44f7da4 took 15.4 min with the
machine to itself. On commit d07a511 it took 17.4 min, with other simulations running beside it.

## Documents

- `doc/design_review.rst` keeps the failing cases found in the plan and their fixes.
- `doc/notes/` holds one note for each design failure met, with its cause and fix.
