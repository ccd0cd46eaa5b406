# Cocara

Cocara is one charge-sensitive readout channel for an X-ray silicon-strip chip on SKY130
(sky130A, at transistor level). A folded-cascode charge-sensitive amplifier (CSA) drives a
CR-RC2 shaper built as a leapfrog OTA-C ladder with a grounded capacitance simulator and a
gain-of-two output section. At start-up a successive-approximation search trims the bias of
every shaper transconductor through a 6-bit current DAC, against a replica gm-C integrator and
a StrongARM comparator, so that the channel peaks at 1.8 us. The code is then held. It does
not follow later changes of temperature or supply, so the channel is calibrated again, by
pulsing rst_n low, once the temperature has moved. The channel reads 2 to 10 pF strips, runs
from 1.62 to 1.98 V over 0 to 85 C and gives about 3.3 mV/fC. It is rated without detector
leakage current. A strip that leaks 100 pA drives the CSA's output to its rail, and the
channel fails.

The search needs this start, which the main bench applies: VDD ramps from 0 to its level in
2 us, and rst_n is held low until 2 us after VDD is at its level (4 us from the start of the
ramp) or longer. A faster ramp still needs rst_n held 4 us from its start. The search then
takes 64 cycles of the 2 MHz clock. Only this calibration at power-up is simulated. A second
one, with VDD already up, is not run. The leakage figure above comes from a scratch DC sweep,
not committed, of the CSA on the schematic at tt, given in the CSA's design note.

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

Every figure below comes from the schematic (no block is drawn yet). The channel's figures come
from `signoff run signoff/cocara.toml --only spec` of commit aab57fa, and those at the crossings
from `signoff run signoff/crossings.toml` of the same commit. The whole `.ci/run` on a clean
clone of commit b0c49ce with an empty HOME gave the same figures for both configurations: 75
tests passed, the lock compared equal, the three planted faults failed their rows, the
channel's verdict was SIGNOFF OPEN with every failed row in `signoff/pending`, and the
crossings' verdict was SIGNOFF PASS. That `.ci/run` took 26.8 min with no other run of ours
beside it (the spec group 20.2 min and the planted faults 6.3 min, with the crossings, 5.1 min,
beside the spec group), within the 30 minutes that CI aims at. The `.ci/run` of commit
d8adeae, on the same circuit, had taken 30.5 min.
Where a row is judged at several corners, the worst value and its corner are given, with the
spread. ENC is an estimate from `.noise` with the DAC held at its calibrated code and the clock
stopped, since ngspice has no periodic noise analysis.

| figure | worst, where | spread over corners | limit | status |
|---|---|---|---|---|
| pulses in window (1, 10, 60 fC), 5 pF | 3 of 3 | 3 at every corner | 3 | met |
| pulses in window, 10 pF | 3 of 3 | 3 at every corner | 3 | met |
| peaking time, 10 fC, 5 pF | 1.729 us, slow_cold | 1.729 to 1.823 us | 1.692 to 1.908 | met |
| peaking time, 10 mismatch samples | 1.698 us, tt sample 9 | 1.698 to 1.797 us, codes 20 to 29 | 1.692 to 1.908 | met |
| out rest level against vcm, 10 mismatch samples | 18.2 mV, tt sample 3 | 9.5 mV sigma | 90 mV, 30 mV sigma | met |
| calibration | 64 cycles | codes 13 to 44 | 64 | met |
| conversion gain, 10 fC | 2.981 mV/fC, slow_hot | 2.981 to 3.438 mV/fC | 2.805 to 3.795 | met |
| ENC, 5 pF | 841.8 e- rms, slow_hot | | 600 | pending |
| INL over 0 to 60 fC | 0.13%, tt | 0.06 to 0.13% | 2% | met |
| undershoot after 60 fC | none (-0.95%), slow_cold | | 8% | met |
| released channel, pulses in window (10, 60 fC) | 2 of 2 | 2 at every corner | 2 | met |
| released channel, peaking time, 10 fC | 1.732 us, slow_cold | 1.732 to 1.827 us | 1.692 to 1.908 | met |
| released channel, conversion gain, 10 fC | 2.988 mV/fC, slow_hot | 2.988 to 3.442 mV/fC | 2.805 to 3.795 | met |
| released channel, undershoot after 60 fC | none (-0.94%), slow_cold | | 8% | met |
| supply rejection at 260 kHz | 33.9 dB, slow_hot | 33.9 to 36.5 dB | 30 dB | met |
| power after calibration, clock stopped | 291.6 uW, tt | | 300 uW | met |
| start-up to a settled output, 5 and 10 pF | 34.3 us, tt | 31.8 to 34.3 us | 40 us | met |
| CSA phase margin, 2 and 10 pF | 77.2 deg, slow_cold, 2 pF | 77.2 to 87.0 deg | 60 deg | met |
| CSA phase margin, preset closed | 84.3 deg, tt, 2 pF | 84.3 to 92.7 deg | 60 deg | met |
| CSA phase margin, precharge closed | 96.8 deg, fast_cold, 2 pF | 96.8 to 99.5 deg | 60 deg | met |
| CSA open-loop gain | 84.1 dB, slow_hot, 2 pF | 84.1 to 85.9 dB | 80 dB | met |
| CSA decay constant | 161 us, slow_cold | 125 to 161 us | 45 to 180 us | met |
| output section phase margin | 77.8 deg, fast_cold | 77.8 to 81.6 deg | 60 deg | met |
| shaper ringing, codes 0 and 63 | 0% | | 1% | met |
| model against transistors, 10 fC peak | 0.26%, fast_cold | 0.09 to 0.26% | 5% | met |
| unit OTA offset, 20 instances | 2.41 mV sigma | | 3 mV | met |
| unit OTA gm per supply current | 0.877 uS/uA, slow_hot | 0.877 to 1.002 uS/uA | 0.8 | met |
| unit OTA noise factor | 15.9, fast_cold | 14.3 to 15.9 | 15 | pending |
| unit OTA gm ro | 464, slow_hot | 464 to 2003 | 3000 | pending |
| logic bench, reset test | 64 codes, 0 failures, 0 unknown outputs | | | met |
| OpenROAD flow of the logic | 0 violations, hold slack 0.141 ns | | 0, 0 ns | met |

At tt the search ends at code 25 and the 10 fC pulse peaks at 1.791 us with 3.249 mV/fC. The
gains at 1, 10 and 60 fC use the window from 2.959 (1 fC, slow_cold, 10 pF) to 3.566 mV/fC
(60 fC, ff, 1.98 V, 85 C), since Ca is a vpp capacitor that moves more than the MIM Cf and Cb
at the cap corners, so that k follows Cf. The peaking time uses the window from 1.698 us
(mismatch sample 9 at tt) to 1.866 us (1 fC, fast_cold, 10 pF) at the four corners, and to
1.902 us (1 fC) at ff, 1.98 V, 85 C, where a DAC step is 3% of the current at code 17. The
rest of the spread is the replica's tracking of the ladder over corners and mismatch. The
released-channel rows come from the `released` bench, which calibrates and then pulses the
front end from its DC operating point at the code found, with every preset line low and gmin
at 1e-15 S, so that the devices' own leakage sets the nodes that the preset leaves behind.
The unit OTA rows come from the `ota` bench, which still holds vcm at 0.55 V.

### Crossings

| crossing | code | peaking time, 1 / 10 / 60 fC | gain, 1 / 10 / 60 fC | pulses in window | cycles |
|---|---|---|---|---|---|
| tt, 1.62 V, 0 C | 24 | 1.777 / 1.774 / 1.780 us | 3.240 / 3.256 / 3.280 mV/fC | 3 of 3 | 64 |
| ff, 1.98 V, 85 C, low R and C | 17 | 1.902 / 1.897 / 1.851 us | 3.462 / 3.528 / 3.566 mV/fC | 3 of 3 | 64 |
| ff, 1.62 V, 85 C, low R and C | 19 | 1.885 / 1.878 / 1.829 us | 3.457 / 3.516 / 3.495 mV/fC | 3 of 3 | 64 |

### Noise by group

The noise bench writes a group summary of the per-device contributions to `noise_groups.txt`
in its run folder and log. At slow_hot (same run, schematic, out against ground):

| group | ENC, e- rms | plan's budget, e- rms |
|---|---|---|
| CSA input | 151 | 150 |
| CSA bias lines and reset | 169 | 100 |
| bias block, vcm and va | 42 | 50 |
| DAC, A bias and mirror legs | 73 | 90 |
| shaper units and capsim | 806 | 500 |
| total | 841.8 | 540 |

Inside the shaper the capsim gives 373 e-, xf2 327, xterm 319, xin 316, the half node's units
xda and xdb 247 each, xf1 220, and x8a and x8b 127 each.

### What changed

At ff, 85 C with low R and C the untrimmed gain was above its window at 1.62 and 1.98 V (up to
3.878 mV/fC at 60 fC): Cf at its low corner raised X's step by 14%, the ladder's peak at ff
rose 3.6% from 0 to 85 C, and k did not move, since Ca and Cb were both MIM. Ca is now 37 vpp
cells against the MIM Cb, so that k falls about 9% at cap low and rises about 6% at cap high.
The design review's row Q2 and the note on the gain at ff and 85 C give the cause and the fix.

A first build of the rest of the quiet shaper (half units, no half node, a quieter unit, a vpp
Ca, benches at the bias block's levels) did not close at the slow corners, and its findings are
in the note on the first build of the quiet shaper. Those parts stand in `signoff/pending`.

![main bench at tt](doc/main_tt.png)

The plot is made by `tools/plot_main.py` from the main bench's record at tt, 5 pF, in the same
run.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and that this machine
provides (`signoff help`). Its configuration is `signoff/cocara.toml`, which includes the
locked limits `signoff/cocara.limits.toml`. A second configuration, `signoff/crossings.toml`,
runs the main bench at the crossings of the stated supply and temperature that the locked
corners leave out (tt, 1.62 V, 0 C; ff, 1.98 V, 85 C and ff, 1.62 V, 85 C, both with low R and
C) against the specification's peaking-time, calibration, gain and main-function limits. Both
include the channel's cells and main bench from `signoff/channel.part.toml`, which is not a
configuration. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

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
| `make crossings` | the block benches at the crossing corners, through a scratch configuration that `tools/crossings.py` writes into `build/` (not a sign-off) |
| `bash .ci/run` | CI: builds, tests, `signoff run` on `signoff/cocara.toml` and `signoff/crossings.toml`, prints `signoff/pending` |

Measured times on this machine (8 cores), each a wall time on one thread with eight runs
sharing the cores, from the signoff run of commit a289c46: main 3.0 to 3.7 min, pulse 2.0 to
2.5 min, stab 2.6 to 3.7 min, inl 3.4 to 4.0 min, model 3.3 to 4.0 min, noise 2.3 min, psrr
1.8 to 2.2 min, flow 1.7 min, ota 0.7 to 1.1 min, replica 0.7 to 0.9 min, step 0.3 min,
ota_offset and csa under 0.2 min. The whole spec group took 18.2 min and the three planted
faults 6.0 min more. Each bench's `minutes` is about three times its time. Stab, inl and model
are longer than the 3 minutes that a bench should take on one thread. Inl and model each run
several decks one after another. Since then the replica bench takes its taps from two bias
blocks and DACs and runs in about 25 s at each corner (`signoff sim`, commit 3c7df20). The released bench,
one calibration and one transient, took 2.4 to 2.6 min at tt and slow_hot with two runs sharing
the machine (`signoff sim`, commit 616b69b). The whole spec group of commit aab57fa took
20.9 min, and `signoff run signoff/crossings.toml` of the same commit, its three main runs side
by side, 5.2 min, the two sharing the machine. The `.ci/run` of commit b0c49ce took 26.8 min
(see Results).

## Documents

- `doc/design_review.rst` keeps the failing cases found in the plan and their fixes.
- `doc/notes/` holds one note for each design failure met, with its cause and fix.
