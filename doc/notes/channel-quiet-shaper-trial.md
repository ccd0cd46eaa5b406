# Channel: first build of the quiet shaper

We built the quiet shaper of the plan (rows M2 to M6 of the design review) as a whole on top of
the merged channel: the unit as two identical halves with a filtered triode gate line and 2.3
times the sinks' drop, the shaper with half units for f1 and f2, no half node, gm9 named as the
capsim's injector, a vpp Ca and every unit on 4/3 of itune, the fold-stack replica for vcm and
va, and benches at the bias block's levels. The build did not close at the slow corners, so the
channel in the netlists is still the merged one, with only the quiet references of M1. This
note keeps what the build showed, so that the next one starts from it. Every figure is from the
schematic, from `signoff sim` runs of the build's own tree.

## What worked

- Two halves in parallel gave the merged unit's figures within noise (gm 8.11 against 8.07 uS,
  xi 14.9 against 15.0, gm ro 1460 against 1456 at tt), so a half unit is exact by construction.
- The quieter unit reached xi 8.7 to 10.0 at the four corners at code 24 on the `ota` bench, with
  its levels from the bias block. Inside it at tt the sink resistors gave 28% of xi, the sinks
  21%, the tails 18%, the mirror 13%, the triode 8%, its gate line 7% and the pair 5%.
- The shaper without the half node gave pulses 1.66 to 1.74 peaking times wide at half height at
  tt (step bench, codes 0, 24 and 63), against 1.33 to 1.37 for the merged shaper. C1 and C2 had
  to move to 0.36 and 1.55 C_unit to give back the width that the units' excess phase takes.
- With the merged unit's sink drop, the filtered gate line and the new shaper, the units of the
  shaper gave 63 to 134 e- each at slow_hot, the capsim 134 e-.

## What failed

- **The unit's headroom at 1.62 V.** At 4/3 of itune the unit has no vcm window at slow_cold or
  slow_hot: the mirror's diode side and the sinks' drop do not both fit, and the +-0.2 V
  linearity is 36 to 60% at every vcm. At itune alone slow_cold still missed the +-0.2 V row
  (4.63% against 4%) at the bias block's vcm. Halving the mirror's degeneration fixed slow_cold
  and raised xi at fast_cold to 10.4.
- **The replica at high codes.** Above about code 40 at the slow corners the chopped unit's
  output current falls as the code rises (923 nA at code 32, 440 nA at code 63, slow_cold): its
  mirror's resistors drop 0.49 V and the NMOS cascode goes into triode. The search then keeps
  every bit and ends at code 63. No placement of the replica's taps fixes that, because the
  output window at code 63 (0.54 to 0.72 V at slow_cold) is narrower than vth - vr.
- **The first trial of the search.** With the quieter chopped unit, the first integration ran
  the wrong way for 0.8 us after the reset opened (0.52 to 0.35 V at tt), so the first bit was
  kept wrongly and every corner ended at code 32. Later trials ran normally, so the chopped
  unit's own bias lines were still settling 5 us after irep started.
- **The gm9 loop.** With the rebuilt shaper at 4/3 of itune, gm9's loop had 59.6 deg at tt and
  57.2 deg at fast_cold at code 0 with 0.2 pF on V2. About 0.4 pF on V2 gave 65 deg at both
  codes.
- **The ladder at code 63.** With the quieter unit every ncas sat at 1.50 V at code 63 against
  0.84 V at code 0, the outputs that rest near va kept only 15 to 35 mV across their NMOS
  cascodes, and V2 took a DC conductance: out stayed 71 mV high 30 us after a held step.
- **Noise through the bias current.** Where the search ended at code 63, the DAC and bias groups
  gave 461 and 332 e- of 651 e- at slow_hot. Each unit whose inputs rest apart (xin and xterm,
  0.14 V) turns noise on its bias current into output current; the groups were not measured at
  a proper code.
- **Filters of vcm and va.** A PMOS switch across each pseudo-resistor, with its source on the
  filtered level, hardly turned on at slow_cold, and a 2 MOhm divider into 5.4 pF took about
  30 us to settle. A transmission gate in an isolated p-well and about 1 pF each settled in
  about 0.5 us.

## What the next build needs

- A unit whose gm keeps rising up to code 63 at 1.62 V, or a DAC whose top code comes down, so
  that the replica and the ladder stay in range at every code that the search tries.
- The shaper's current at itune, not 4/3, unless the unit's stack gets the headroom.
- The chopped unit's bias lines settled before the first trial.
- A V2 plate sized for 65 deg at codes 0 and 63 at the shaper's final scale.
- The ib-noise path measured at the calibrated code before the reference mirror is enlarged.
