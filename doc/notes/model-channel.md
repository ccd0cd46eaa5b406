# Real-number model of the channel

The channel model (`model/cocara_channel.sv`) follows the signal chain from the detector charge to
the shaper output. It runs on a fixed clock of 5 ns in Icarus, with every state a `real`. Each pole
is solved exactly over one step for an input that is linear between samples, so the model peaks
within 0.01 us and 0.01% of the closed form at that step.

## Equations

For a charge q (fC) arriving during a step of length h:

| stage | state update | parameter |
|---|---|---|
| CSA, Q/Cf with the reset leak | v_q = exp(-h/tau_d) v_q + G q | `csa_gain_mv_fc`, `csa_decay_us` |
| CSA closed-loop rise | one pole from v_q to X | `csa_rise_ns` |
| coupling | A = k X | `coupling` |
| ladder | g_L s tau/(1 + s tau)^3, as a CR section and two RC sections | `ladder_gain`, `tau_us` |
| output section | one pole on g_o g_L times the ladder output, on vcm | `output_gain`, `output_pole_ns` |

With ideal CSA and output poles the peak is G Q k g_L g_o 2 exp(-2) at 2 tau, which is
32.88 mV at 10 fC for the nominal G = 12.0 mV/fC, k = 0.39, g_L = 1.298 and g_o = 2.
Every parameter is a module parameter and can be overridden by a plusarg of the same name in lower
case. The testbench (`model/cocara_channel_tb.sv`) applies `+charge_fc` over `+pulse_ns`, prints
`peak_mv`, `tpeak_us` and `gain_mv_fc`, and stops with an error when the baseline is not vcm, the
peak lies outside 90% to 100% of the closed form, the peaking time lies outside 0.99 to 1.4 times
2 tau, or the output has not returned near its baseline after 12 us.

## Parameters from block simulations

The command bench `tools/model.py` runs at the corner that signoff gives it:

- `benches/csa_params.sp` drives the CSA with 10 fC on 5 pF and a 1 pF MIM load. The decay is
  fitted between 1 us and 6 us after the charge centroid, the step is extrapolated back to the
  centroid, and the rise is the 10-90% time over ln 9 with the charge pulse's own 10-90% time taken
  out in quadrature. At 10 fC the reset already runs as a ramp, so the decay is an effective one
  over the window that matters for the peak.
- `benches/calibrate.sp` gives the code.
- `benches/shaper_params.sp` steps the shaper input by the CSA's 10 fC output through 1 kOhm with a
  20 ns edge, at that code, 28 us after the preset. The ratio of half-rise time to peak time gives
  the output pole over tau, the peak time then gives tau, and the peak gives the shaper gain. The
  coupling k is read at node A, and g_L is the shaper gain over k g_o with g_o held at 2.
- `benches/pulse_at_code.sp` gives the transistor channel's 10 fC peak at the same code.

The bench prints `gain_mv_fc` (model peak over 10 fC) and `err_pct` (model peak against the
schematic peak), the extracted parameters prefixed `schematic_`, and the two peaks prefixed
`model_` and `schematic_`. It exits non-zero and prints no figure when any simulation, fit or model
check fails. The fit refuses a shaper output that has not settled before the step, a response that
is no CR-RC2 with an output pole below 0.5 tau, and a CSA baseline that drifts before the charge.

## Results

We ran the bench once at each corner on the first cut of the shaper, with every block as a
schematic. The 10 fC pulse of `benches/pulse_at_code.sp` comes 8 us after the preset ends.

| corner | code | CSA mV/fC | rise ns | decay us | k | g_L | tau us | pole ns | model mV | schematic mV | gain_mv_fc | err_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 26 | 11.97 | 92 | 162 | 0.365 | 1.399 | 0.969 | 57 | 32.77 | 32.10 | 3.277 | 2.1 |
| slow_hot | 48 | 10.50 | 105 | 143 | 0.366 | 1.411 | 0.979 | 51 | 29.04 | 26.81 | 2.904 | 8.3 |
| slow_cold | 52 | 10.54 | 87 | 207 | 0.366 | 1.446 | 0.841 | 38 | 29.96 | 29.64 | 2.996 | 1.1 |
| fast_cold | 18 | 13.74 | 88 | 163 | 0.364 | 1.377 | 0.881 | 83 | 36.87 | 35.31 | 3.687 | 4.4 |

The model misses the specification's 5% agreement at slow_hot. There the CSA output X still climbs
by 5 mV/us and the shaper output is still 6 mV above its final level when the pulse arrives, while
the shaper deck steps its input 28 us after the preset. With the same pulse moved to 40 us in a
scratch copy of the deck, the schematic peak at slow_hot is 29.5 mV (output maximum less its level
before the pulse), within 2% of the model.
