Design review
=============

The design review of the plan gave the cases R1 to R9, m1 and m2, and a second reading of
the plan gave S1 and S2. Each was shown with numbers for the plan. The C rows were found in
the first channel runs. The N rows came from per-device noise runs, block-by-block mismatch
runs and a reading of the first channel, and the V rows from a review of the revised plan.
Their fixes were built block by block in the merge commit bdfea93. Rows C5 to C11 are the
faults that the merged channel showed once it ran, and their fixes. The M rows came from a
review of the merged channel, with per-device noise runs and an ideal model of its ladder.
Rows Q1 and Q2 came from main bench runs at crossings of the stated supply and temperature,
and row U1 from a DC sweep of the CSA against leakage and from the held code. The table
keeps the failing case, how severe it was, what was changed, and which bench or run now
covers it. Where a case is not closed, its row in ``signoff/pending`` gives the figure and
the reason.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. At 60 fC node A steps 0.28 V and V1, V2 settle at that step
       because C2 blocks DC. A weak-inversion pair at 5 uS is linear only to
       about 20 mV, giving the 60 fC peak at half of linear.
     - blocks inl, main_function
     - Unit OTA with gm proportional to ib and linear within 1% over
       +-0.2 V (ib/gm near 1 V) by a linearised input, never by a
       resistor. A rests at va = vcm - 0.14 V.
     - ``ota`` bench (gm_lin_pct), ``inl`` bench at every corner
   * - R2. The replica's vs of 0.12 V needs the whole tail of a
       weak-inversion pair, so the search sets gm 1.31 times too high,
       by a ratio that moves with temperature.
     - blocks peaking_time
     - vs = 0.15 V, at most 0.2 of the linearised OTA's ib/gm.
     - ``replica`` bench (gm_ratio_err_pct) at 0, 27 and 85 C;
       ``main`` and ``pulse``
   * - R3. The MIM edge term gives an 82 fF square +14.8/-13.6% over
       corners, which alone leaves 2.79 mV/fC at slow_hot.
     - blocks gain
     - Cf from two 164 fF squares in series, gain centred at 3.26 mV/fC,
       other terms within +-1.8% together.
     - ``main`` gain at every corner
   * - R4. A capacitance simulator with M = 8 puts gm/100 of output
       conductance on V2, so the DC zero leaves and the output holds 19 to
       36% of the peak for milliseconds.
     - risks peaking_time, gain, inl, psrr
     - M = 2 with more MIM, cascoded OTA outputs with gm ro of 3000 or more.
     - ``step`` bench (residue_pct), ``psrr``
   * - R5. A separate gain stage after the ladder cannot drive its pole
       linearly on 20 uA, and its noise reaches the output unfiltered.
     - blocks inl, risks enc
     - The gain of 2 is the ladder's output section (gm8 two units,
       gm9 one unit terminating the output node).
     - ``inl``, ``noise``, ``stab`` (gain_pm_deg)
   * - R6. A fixed-gate gigaohm PMOS on node A turns on 4000 times harder
       when A rises 0.28 V, so A discharges within microseconds.
     - blocks inl, gain
     - Tracking-gate PMOS for A, as in the CSA reset. Its gate is preset to
       one VSG below va and rests on a capacitor to A, and the preset
       switch sits in an isolated p-well tied to that level, so its junction
       holds the gate there for as long as the channel runs.
     - ``inl``; ``released`` at every corner
   * - R7. The preset switch shorts Cf, the CSA loop then crosses at 13 to
       30 MHz with negative phase margin and X rings during calibration.
     - risks main_function, peaking_time
     - At least 10 MOhm in series with the preset switch.
     - ``stab`` (csa_preset_pm_deg at 2 and 10 pF), ``main`` (x_cal_pp_mv)
   * - R8. The tau target had the wrong sign and one-sided terms were
       budgeted as zero-mean, so the peaking time reached 1.93 us at tt.
     - risks peaking_time
     - Crep/C_unit set from a channel run at tt, half a DAC unit more for the
       ladder so the search rounds, replica gm ro of 3000 or more.
     - ``main`` and ``pulse``; the logic bench checks the search result
   * - R9. The ladder's OTAs give about 350 e- and a capacitance simulator
       with gm4/gm7 = 8 returns gm7's noise multiplied, near 900 e- in all.
     - blocks enc
     - M at most 2, CSA at 40 uA, .noise from 10 Hz.
     - ``noise`` at slow_hot
   * - m1. One transient with eight INL pulses stacks 2.6 V on X.
     - minor
     - Eight short transients after one calibration.
     - ``inl`` bench
   * - m2. At ss, 1.62 V and cap low, X reaches about 1.35 V at 60 fC.
     - minor
     - Watched in the crossing runs.
     - crossing runs (pending)
   * - S1. At 10 pF and slow_cold the input node charges only through the
       10 MOhm preset path (116 us), so it is still near 0.31 V when the
       preset ends and X stays at the rail for about 90 ms.
     - blocks startup and main_function at 10 pF
     - A precharge switch pulls the input to a replica of the input
       device's VGS while ``csa_pre`` is high (through reset and the first
       two cycles), ahead of the 10 MOhm preset. At 10 pF and tt the
       channel starts in 29.5 us, but its 60 fC pulse peaks at 1.92 us.
     - ``main`` at 10 pF: rows startup_10p (met at tt) and
       main_function_10p (pending)
   * - S2. A 1 mV replica offset needs the pair and mirrors of a 1 V ib/gm
       OTA to match to 0.2%. Three realistic contributors give about 6 mV,
       or 4% of the peaking time at 1.5 sigma.
     - blocks peaking_time_mismatch
     - Not fixed. The unit OTA came out with about 23 mV sigma of offset
       (bulk-driven input), far worse than the case assumed. Offset
       cancellation of the replica before the search is needed.
     - ``pulse`` with 10 samples (pending)
   * - C1. The DAC's gate-bus follower took 8 us to start from the 50 nA
       reference, so the first comparison of the search saw an integrator
       that had not run and kept bit 5 regardless.
     - blocks peaking_time
     - A start switch pulls iu near its level, and the search waits 8
       cycles before its first trial. The switch has its own line,
       ``iu_start``, held for two cycles after reset (see C3).
     - ``main`` (cal_code, tpeak_us), the logic bench
   * - C2. The first shaper came out 5.4% above its nominal gain, which
       left 3.48 mV/fC at tt and no room for the feedback capacitor's
       corner spread.
     - risks gain
     - Cb enlarged so that k = 0.365, which centres the gain at 3.27 mV/fC.
     - ``main`` gain at every corner
   * - C3. The shaper's units run at 2 uS with bulk-driven inputs, and the
       output noise holds a plateau of about 3.5 uV/rtHz in the signal
       band, giving 4100 e- at slow_hot.
     - blocks enc
     - Not fixed. A node-by-node noise budget and a quieter unit are
       needed.
     - ``noise`` at slow_hot (pending)
   * - C4. At slow_hot the search ends at code 63, the top of the DAC, so
       the peaking time there (1.801 us) is no longer trimmed and any further
       loss of gm would lengthen it.
     - risks peaking_time
     - Not fixed. The unit's gm per microampere falls from 0.548 uS at tt to
       0.478 uS at slow_hot; a wider DAC range or a higher nominal current is
       needed.
     - ``main`` (cal_code) at every corner
   * - C5. The merged channel's transient stalled while VDD ramped: the
       source node of each unit's ib diode, over 110 kOhm, rang in Newton at a
       few tens of mV of supply.
     - blocks main_function
     - A 7 x 7 um MIM on that node in ``ota`` and ``ota_chop``; 3.0 iterations
       per time point over the ramp, against 11.6.
     - ``main`` run time at every corner
   * - C6. The CSA's filtered bias lines need about 20 us, and the precharge
       opened at 4.75 us, so X railed and the CSA never came up.
     - blocks main_function
     - ``cal_fsm`` holds ``csa_pre`` through the first trials and opens it with
       the strobe of bit 3, which leaves the preset about 13 us (see C11).
     - logic bench, ``main`` startup_us
   * - C7. About 30 pF of sink gates on each unit's ib line took 5.7 us to
       settle after a code step, longer than a trial.
     - blocks peaking_time
     - Sinks, ib diode and tail reference from 14/20 to 5.6/8, tails and small
       PMOS legs from L = 20 to L = 10: 0.9 us.
     - ``main`` cal_code at every corner
   * - C8. The A preset and the vcm filter loaded the replica's bias string,
       which moved up to 35 mV while the CSA woke up, and the integrator reset
       did not finish within one cycle.
     - blocks peaking_time
     - va and vcm each get a 1 uA divider of their own, the replica string is
       halved (vs = 75 mV), and the search settles for two cycles (62 in all).
     - ``main`` cal_code, ``replica``
   * - C9. The DAC's start switch stayed on ``csa_pre`` after C6, so it held
       iu up through most of the search; at fast_cold the units carried twice
       their current and the search ended at code 1.
     - blocks peaking_time at fast_cold
     - A line of its own, ``iu_start``, high through reset and two cycles.
     - logic bench, ``main`` cal_code at fast_cold
   * - C10. The reset stack's inner nodes ride on X through the wells and the
       gate, and spill about 4% of a small step into the input within 3 us;
       1 fC read 1.8% below 10 fC at every corner, and no gain scale fitted the
       window at every corner and charge.
     - blocks main_function at the slow corners
     - Five narrow units (W = 0.42) in the stack and a replica of the same
       narrow device with three fingers; Cb to 21.75 um to centre the gain.
     - ``main`` gain at 1, 10 and 60 fC at every corner, ``csa`` decay
   * - C11. With the preset given 4 us after the precharge, X still climbed
       at 0.17 mV/us when the first pulse came, and the 1 fC pulse read 2.6%
       low.
     - risks main_function
     - The precharge opens with the strobe of bit 3.
     - ``main`` gain_1fc_mv_fc, startup_us
   * - N1. The bulk-driven unit has a noise factor xi of 68 to 77 and
       0.18 uS per uA of supply, so the ten shaper units give 3714 of the
       4100 e- at slow_hot.
     - blocks enc
     - Gate-driven LVT PMOS unit, linearised by a degeneration that tracks
       the DAC current, xi at most 15, at least 0.8 uS/uA.
     - ``ota`` (xi, gm_per_ua), ``noise`` with its group summary
   * - N2. The same unit has 33 to 39 mV sigma of offset against the
       replica's vs = 0.15 V, and ten mismatch samples peak from 1.43 to
       3.43 us.
     - blocks peaking_time_mismatch
     - Gate-driven unit of at most 3 mV sigma, and the replica chopped (N5).
     - ``ota`` (offset_sigma_mv), ``pulse`` with 10 samples
   * - N3. The capsim at M = 2 puts its follower's noise in series with C2,
       and its DC current into V2 is absorbed by the half-unit f2, so out
       rested 282 mV above vcm in one sample.
     - blocks enc, peaking_time_mismatch
     - M about 0.3 with the follower at least as strong as the injectors,
       unit offset at most 3 mV, every ladder node within 30 mV sigma.
     - ``noise`` group summary, ``pulse`` (rest_level, rest_level_sigma)
   * - N4. The vcm string's mirror and the CSA's PMOS source gate line are
       unfiltered, 1408 and 797 e- at slow_hot.
     - blocks enc
     - Poly and MIM filters under 10 Hz, each resistor shorted while the
       preset is asserted.
     - ``noise`` group summary, ``main`` (startup) at every corner
   * - N5. A 3 mV sigma unit still leaves 2% sigma on vs = 0.15 V.
     - risks peaking_time_mismatch
     - The replica's unit is chopped at mid-window, inputs and output
       branches swapped, with a ``chop`` line from ``cal_fsm``.
     - ``pulse`` with 10 samples, the logic bench (chop timing)
   * - N6. At slow_hot the search ends at code 63.
     - risks peaking_time, peaking_time_mismatch
     - DAC offset n0 chosen for the unit's gm law (V3).
     - ``main`` (cal_code) at every corner, ``pulse`` codes
   * - N7. At 10 pF the CSA's slower rise adds 3.5% to the peaking time.
     - risks main_function_10p
     - Load on X near 0.25 pF, Crep centred at tt.
     - ``main`` at 10 pF, every corner
   * - N8. The precharge switches have no stability case, and the stab
       bench loads X with a fixed capacitor and biases the CSA ideally.
     - risks startup, main_function
     - Precharge margin case at 2 and 10 pF with the shaper's input on X
       and the bias block.
     - ``stab`` (csa_precharge_pm_deg)
   * - N9. At ff, 85 C, 1.62 V with high passives the CSA decays in about
       36 us and the gain falls to 2.58 mV/fC.
     - blocks gain at a crossing
     - The reset's bias tracks process and temperature so that the decay
       stays within 45 to 180 us at every corner and crossing.
     - ``csa`` at every corner, crossing runs
   * - N10. Four of twelve ``stab`` runs timed out on a shared machine; the
       slow_cold run took 12 minutes.
     - blocks CI
     - Gear integration in the shaper transients, every bench run at most
       about 3 minutes on one thread.
     - CI time and bench times in the README
   * - V1. A strong-inversion Krummenacher-Joehl pair needs 1.67 to 1.76 V
       at slow_hot to hold +-0.2 V.
     - blocks main_function, inl at slow_hot
     - Weak- or moderate-inversion LVT pair with tracking degeneration,
       vcm near 0.55 V.
     - ``ota`` at slow_cold, ``inl`` at every corner
   * - V2. Injectors at two units with M = 1 leave the capsim alone at 410
       to 590 e-.
     - risks enc
     - Capsim at M about 0.3, injectors near one unit, the termination
       shared between gm9 and the injectors.
     - ``noise`` group summary
   * - V3. With gm following ib less than proportionally, slow_hot lands
       at code 52 to 55 plus mismatch.
     - risks peaking_time
     - n0 near 13, tt near code 24, ladder at iu (n0 + 0.5 + code).
     - ``main`` (cal_code) at every corner, ``pulse`` codes
   * - V4. With 0.6 pF of shaper on X the CSA's rise at slow_hot and 10 pF
       adds 5.6% of peaking time.
     - risks main_function_10p
     - Load on X near 0.25 pF.
     - ``main`` at 10 pF
   * - V5. Centred at 3.26 mV/fC the gain leaves +1.4% and -2.1% for the
       other terms, and the gain table multiplies to 3.30.
     - minor, risks gain at slow_hot
     - k gm_in/gm_term = 0.387, tt at 3.248 mV/fC after losses.
     - ``main`` gain at every corner
   * - M1. vcm reaches out at unity gain below the shaper's band, and its
       2.4 kHz filter passes the reference mirror's 1/f: 551 of 1041 e- at
       slow_hot, out against ground.
     - blocks enc
     - vcm and va from a replica of the unit's fold stack on the calibrated
       leg current, each behind a PMOS pseudo-resistor into MIM that a switch
       shorts while the preset is asserted. The reference mirror was not
       enlarged, since the group is within its 50 e- without it.
     - ``noise`` group summary at slow_hot (44.7 e-); ``main`` start-up at
       every corner
   * - M2. Inside the units the folding sinks, their resistors, the tails and
       the triode's gate bias give most of the shaper's noise; the pair gives
       1.3% of the channel's ENC^2.
     - blocks enc
     - Not built. A first build of a quieter unit (2.3 times the sinks' drop,
       a filtered triode gate line) reached xi 8.7 to 10.0 but left no vcm
       window at the slow corners at the shaper's current; see the note on
       the first build of the quiet shaper.
     - ``ota`` bench (xi), ``noise`` group summary; ``enc`` in
       ``signoff/pending``
   * - M3. The half node and its loop capacitors give the ladder a Q of 0.7
       pair, and pulses 1.33 to 1.37 peaking times wide at half height
       against 1.70 for a CR-RC2; no unit is named gm9.
     - blocks the CR-RC2 shape, enc
     - Not built. The first build (half units for f1 and f2, no half node,
       gm9 as the capsim's injector) gave 1.66 to 1.74 at tt, and its gm9
       loop needed about 0.4 pF on V2 for 65 degrees at its scale.
     - step bench width and stab gm9 loop when built; ``shaper-cr-rc2`` in
       ``signoff/pending``
   * - M4. The block benches hold vcm and va at fixed levels, the replica
       bench drives 0.15 V, and the stab fixtures copy old sizes.
     - figures untrue
     - Partly built. Every fixture that holds the bias block passes it the
       shaper's itune line, and the ``replica`` bench takes its taps from
       bias blocks at its corner and drives the vs that the string gives
       (66 to 91 mV). The ``ota``, ``step`` and ``stab`` benches still hold
       their own levels.
     - ``replica`` bench; ``bench-levels`` in ``signoff/pending``
   * - M5. The gain window is used to 1.332 of its 1.353, and the drawn
       shaper's parasitics move the gain by about 0.9% per 100 fF on V2.
     - risks gain after extraction
     - Built (Q2): Ca as a vpp capacitor against a MIM Cb, so that k rises with
       Cf at the cap corners. The row that holds a 2% margin is not built.
     - ``main`` gains at 1, 10 and 60 fC; ``coupling-vpp`` in
       ``signoff/pending``
   * - M6. Mismatch sample 1 calibrates to code 24 and peaks at 1.926 us.
     - blocks peaking_time_mismatch
     - Per-block mismatch runs showed the search ending about four codes low
       from the replica's and the comparator's offsets, with the ladder's units
       2% slow on top; see the note on the late mismatch sample. With the
       fold-stack references the ten samples peak within the window, sample 9
       0.3% above its lower edge. The offsets that add up were not removed.
     - ``pulse`` bench, ten samples at tt
   * - L1. Once the preset opened, the junction of its switch pulled the gate
       of A's string toward vss, and slow_hot gave 2.28 mV/fC, 1.58 us and
       24% undershoot.
     - blocks gain, peaking_time, undershoot
     - Switch in a p-well on the preset level.
     - ``released`` bench
   * - Q1. The first trial preceded the replica's bias, later ones settled
       two cycles: tt, 1.62 V, 0 C ended at code 32, 1.606 us.
     - blocks peaking_time
     - Full scale at start; bit b settles b + 2 cycles; four-period window.
     - ``main`` in ``signoff/crossings.toml``
   * - Q2. At ff, 85 C, low passives, 10 and 60 fC read 3.80 to 3.88 mV/fC:
       Cf's low corner and a ladder peak 3.6% above 0 C.
     - blocks gain
     - Ca of 37 vpp cells against MIM Cb.
     - ``main`` in ``signoff/crossings.toml``
   * - U1. From 50 pA of strip leakage X sits at vdd (tt). The held code
       does not follow temperature.
     - limits use
     - The README rates it without leakage, with rst_n to recalibrate.
     - None. A recalibration with VDD up is not run.
