# Merged channel: start-up and calibration

Once the power-up stall was fixed (see the note on the merged channel's run time), the main
bench on the merged blocks ran in 2 to 3 minutes a corner, and showed three faults in turn.
All figures below are from the main bench at tt on the schematic (`signoff sim ... main
--corner tt`, 5 pF and 10 pF), or from hand reruns of the deck that signoff wrote, on the
commits named. None of the other corners, benches or mismatch runs were run on these trees.

## CSA dead after the precharge

On commit f1b8a6a X sat at 1.78 V from 10 us onwards, the gain was 0.006 mV/fC and the code
went to 56.

- Cause: the CSA's filtered bias lines (vbp with 20 pF, vnc with 9 pF, vpc with 5.4 pF) charge
  from microamp legs and need about 20 us from power-up. The precharge was released two clock
  cycles after reset (4.75 us), before vbp had turned the replica leg `vrep` on, so the input
  was left near 0 V. Once the bias came up, X railed and the reset transistors, whose gate
  tracks X, were off.
- Fix: `cal_fsm` holds `csa_pre` until the strobe of the next to last bit and releases it with
  that strobe. The preset alone then settles the CSA over the last bit. The logic bench checks
  the new edge (64 cases, 0 failures), and the planted logic fault was regenerated against the
  new RTL.
- With the precharge held to 28 us by hand (scratch rerun of the deck): gain 3.34 mV/fC,
  X settled, pulses in the gain window.

## Unit bias lines slower than a calibration step

With the CSA alive the code still came out at 56, and it stayed at 56 when Crep was cut from
8.3 to 6.1 pF.

- Cause: each unit's `ib` line drives twelve 14/20 NMOS gates (about 30 pF) through the
  110 kOhm degeneration, and its `pt` line drives seven 7.25/20 PMOS gates. After a step in the
  DAC current the unit's supply current took 5.7 us to reach 99% of its final value, against a
  0.5 us settle cycle and a 3 us window, so the replica integrated with the previous code's
  gm. The shaper's units were still settling after `cal_done` for the same reason, which made
  the peaking time depend on the charge (1.55, 1.49 and 1.40 us at 1, 10 and 60 fC).
- Fix: the sink fingers, the ib diode and the tail reference leg go from 14/20 to 5.6/8, and
  the tail fingers and the small PMOS legs from L = 20 to L = 10 at the same W/L. The degeneration
  resistors are unchanged.

Unit alone at tt (a step of the bias current from code 24 to code 56 for settling, the `ota`
bench's deck with the changed cell for the rest):

| sinks, tails | settling to 99% | xi | gm at code 24 | gm ro |
|---|---|---|---|---|
| 14/20, 7.25/20 (merged) | 5.7 us | 16.6 | 8.20 uS | 1489 |
| 2.8/4, 3.625/10 | 0.41 us | 23.5 | 8.06 uS | 1286 |
| 2.8/4, 7.25/20 | 0.83 us | 23.2 | 8.18 uS | 1285 |
| 4.2/6, 3.625/10 | 0.61 us | 17.2 | 8.07 uS | 1409 |
| 5.6/8, 7.25/20 | 1.43 us | 14.8 | 8.20 uS | 1458 |
| 5.6/8, 3.625/10 (chosen) | 0.90 us | 15.0 | 8.07 uS | 1456 |

The sinks' flicker noise sets xi at 10 kHz once their area falls, so 45 um2 per finger is the
smallest that keeps xi near 15. With 2.8/4 sinks the `ota_offset` bench (2 samples) gave 2.63
to 3.11 mV. The chosen size was not run there.

With these units the peaking time no longer depends on the charge (2.28, 2.29 and 2.30 us at
1, 10 and 60 fC on commit 3538d53).

## Calibration disturbed at start-up

| tree | Crep | code | peaking time, 10 fC | gain | power | pulses in window, 5 / 10 pF |
|---|---|---|---|---|---|---|
| 3538d53, C_unit x 0.89 | 6.1 pF | 7 | 2.29 us | 3.21 mV/fC | 200 uW | 0 / 0 |
| C_unit x 1.0 | 8.8 pF | 32 | 1.727 us | 3.13 mV/fC | 308 uW | 3 / 3 |
| C_unit x 0.956 | 8.1 pF | 15 | 2.08 us | 3.15 mV/fC | 234 uW | 0 / 0 |
| f87f603, vs and vth - vr halved | 8.1 pF | 32 | 1.66 us | 3.15 mV/fC | 308 uW | 0 / 1 |

An 8% change of Crep moved the code from 32 to 15, far more than the unit's gm law allows
(about 7 codes). Reading the replica's output at each strobe showed why:

- The first window (8.25 to 11.25 us) and the second start while the bias string is still
  moving. The string is charged by its 2 uA through the vcm filter capacitor (5.5 pF, bypassed
  during the preset) and through Cb, because the shaper's preset ties A to the string's `va`
  tap. When the CSA comes alive near 10 us, X steps by 0.45 V and kicks A through Ca, and so
  `va` and every tap above it move by up to 35 mV until about 17 us.
- The replica's reference follows vth during the window, while its start level is vr as held
  at the end of the reset, so a common-mode move of the string becomes a threshold error. In
  the first window vth - vr read 0.260 V against 0.216 to 0.221 V later on (f87f603), and the
  bit was kept where the settled threshold would have cleared it. Every later trial then lay
  above the threshold, and the search ended at 32.
- The integrator's reset did not complete in the second window (start 0.53 V against vr =
  0.47 V), because the level buffer slews about 0.3 V/us into 8.8 pF.
- Halving vs and vth - vr (string taps 37.5, 37.5 and 42 mV, vth 0.69 V) keeps the ratio that
  sets the calibrated gm, and lowers the replica's swing into the unit's linear range. It did
  not help the start-up error above.

## Fix of the start-up error

- The shaper's A preset and vcm each get a divider of their own, fed by one more 1 uA copy of
  the string's mirror, with the same `res_high_po` so that both still follow the sheet
  resistance (A at 0.41 V, vcm at 0.55 V at tt). The vcm filter and its bypass now hang on
  that divider. The replica's string (vth, vsp, vsn, vr) feeds only the replica.
- The search holds the integrator in reset for two cycles before each window (SETTLE_CYCLES =
  2), so that the level buffer has finished slewing. The search now takes 62 cycles.

With these, on commit 6a3a835 (main bench at tt, schematic): code 23, peaking time 1.842 us
at 10 fC (1.835 and 1.838 us at 1 and 60 fC), gain 3.15 mV/fC, power 274 uW, start-up
34.6 us, and all three pulses in their windows at 5 pF and at 10 pF (1.878 us at 10 pF).
Every window then starts within 2 mV of vr, and vth - vr stays at 0.221 V from the first
window on.

## Whole sign-off run on commit 6a3a835

`.ci/run` on a clean clone of commit 6a3a835 (schematic, 17.6 min on a shared machine) ended
SIGNOFF FAIL, so the merged channel does not replace the landed one yet. What it showed:

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| code | 23 | 32 | 39 | 1 |
| peaking time, 10 fC, 5 pF | 1.842 us | 1.795 us | 1.876 us | 2.470 us |
| gain, 10 fC | 3.15 mV/fC | 2.77 mV/fC | 2.75 mV/fC | 3.68 mV/fC |
| pulses in window, 5 pF | 3 | 1 | 1 | 0 |
| power | 274 uW | 272 uW | 307 uW | 203 uW |
| CSA decay | 87.8 us | 103 us | 95.5 us | 81.9 us |

- The ten mismatch samples at tt peak from 1.817 to 1.928 us (codes 19 to 25), against 1.43
  to 3.43 us on the landed channel, and out rests within 18 mV of vcm in every sample (about
  9 mV sigma), against 140 mV sigma.
- At fast_cold the search ends at code 1 while the shaper alone needs about code 25: the
  step bench gives 2.53 us at code 0 and 1.03 us at code 63 there. The replica's output
  rose 0.354 V in its window at code 32, which is about 1.55 times what the unit's gm at that
  code (9.6 uS in the ota bench) gives through Crep. The replica bench at fast_cold does not
  show it (chop error -0.37%), and it still drives the old 0.15 V, so the cause lies in the
  channel's replica path and is not found yet. Moving the replica's window above vsp (vr at
  0.60 V at tt) did not change the fast_cold code.
- The gain spans 2.75 to 3.68 mV/fC, a ratio of 1.34 against the window's 1.35, so it can
  only be met once it is centred near 3.26 mV/fC at tt.
- The inl, psrr, noise and model benches did not run: their calibration deck stopped at
  34 us, before the 62-cycle search was done. It now runs to 40 us.
- The unit misses xi (15.9 at fast_cold), gm ro (464 at slow_hot) and the 100 mV linearity
  (1.46% at slow_hot). The step residue at slow_hot is 8.05%.

## Later runs

- The fast_cold code of 1 came from the DAC's start switch, which `csa_pre` still drove
  through the search. The note on the DAC's start line gives the cause and the fix. With
  the fix, the search ends at code 12 there and the 10 fC pulse peaks at 1.857 us.
- With the precharge held longer, the fixed-code fixture and the model's shaper deck opened
  the precharge at 4 us, so their CSA stayed railed: "no positive pulse at the output".
  They now open it at 21 us and the preset at 33 and 30 us, as the search does. At tt the
  inl bench then gives 0.20% and the noise bench 915 e- (`signoff sim`, schematic,
  commit 4d37acd).
- The gain at the slow corners is covered in the note on the gain spread.
