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

## Next steps

- Give the shaper's A preset its own level (a buffer or a separate divider), so that neither
  X nor Cb loads the replica's string, and charge the vcm filter from a separate tap.
- Start the search only once the CSA bias is up, for example by deriving the end of START
  from the bias lines or by a longer START within the 64-cycle limit, and give the integrator
  reset two cycles or a stronger level buffer.
- Then centre Crep at tt (the last consistent figures put code 24 at about C_unit x 0.956
  with Crep near 8.1 pF), and run corners, mismatch and the 10 pF rows.
