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

All figures come from the schematic (no block is drawn yet) and from the run named beside
them. ENC is an estimate from `.noise` with the DAC held at its calibrated code and the clock
stopped, since ngspice has no periodic noise analysis.

| figure | value | corner | limit | run |
|---|---|---|---|---|
| pulses in window (1, 10, 60 fC) | 3 of 3 | tt | 3 | main bench, `make sim` |
| peaking time, 10 fC, 5 pF | 1.817 us | tt | 1.692 to 1.908 | main bench |
| conversion gain, 10 fC | 3.27 mV/fC | tt | 2.805 to 3.795 | main bench |
| calibration | 56 cycles, code 36 | tt | 64 | main bench |
| start-up to settled output | 29.6 us | tt | 40 | main bench |
| power after calibration, clock stopped | 270 uW | tt | 300 | main bench |
| undershoot after 60 fC | none (-0.38%) | tt | 8% | main bench |
| INL over 0 to 60 fC | 0.16% | tt | 2% | inl bench |
| supply rejection at 260 kHz | 39.9 dB | tt | 30 dB | psrr bench |
| ENC, 5 pF | 4100 e- rms | slow_hot | 600 | noise bench, missed |
| CSA phase margin, 5 pF | 80.5 deg | tt | 60 | stab bench |
| CSA decay constant | 95.6 us | tt | 45 to 180 | csa bench |

Each bench was run alone with `signoff sim signoff/cocara.toml BENCH --corner CORNER` on the
commit that adds this table. The CI run's own table, over every corner, is left by
`signoff run` in `build/signoff/cocara/spec/table.md`. Rows that are not met are listed in
`signoff/pending` with their best figure and reason; the largest are the ENC (the shaper's
transconductors), the peaking time under mismatch (the OTA's offset in the replica) and the
unit OTA's linearity.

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

Measured times on this machine: the main bench takes 1 min 40 s on one thread at tt.

## Documents

- `doc/design_review.rst` keeps the failing cases found in the plan and their fixes.
- `doc/notes/` holds one note for each design failure met, with its cause and fix.
