# Channel: search trials decided on an unsettled replica

## Symptom

Main bench on the schematic at commit 936a080, in `signoff/crossings.toml`:

| corner | code | peaking time, 10 fC |
|---|---|---|
| tt, 1.62 V, 0 C | 32 | 1.606 us |
| ff, 1.98 V, 85 C, low R and C | 15 | 1.962 us |

Calibration took 62 cycles in both. With the code held, tt, 1.62 V, 0 C crosses vth between
codes 24 and 26, and ff, 1.98 V, 85 C between 18 and 19.

## Cause

Scratch decks on the same schematic, not committed, which save the replica's bias lines and
the replica output against its reference at each strobe.

- First trial. The DAC's gate bus is up about 2.5 us after VDD. Then irep slews the replica's
  diode line (about 4 pF of gate), the leg slews the unit's sink line `ib` (about 4 pF), and
  MR's gate `rg` is pulled down from near sm by its own branch of about 0.1 uA. At tt,
  1.62 V, 0 C, rg was still at 0.53 V 10 us after the start against 0.36 V settled. The
  first trial, integrating from 8.75 us, read 155 mV below vth where code 32 held reads about
  20 mV above, so bit 5 was kept and every later bit cleared.
- Later trials. A unit alone, its bias stepped from the current of code 32 to that of code
  16 at ff, 1.98 V, 85 C: its gm was 21% off its final value 1 us after the step, 4.5% after
  2 us, 0.9% after 3 us and 0.16% after 4 us. rg is the last line to settle. The search gave
  each trial two cycles after its code step, so a trial after a step of 16 codes still
  carried part of the previous code. At ff, 1.98 V, 85 C the trial of code 16 read 2.3 mV
  above vth, where code 16 held reads 6.3 mV below, and the search ended three codes low.

## Attempts

Scratch logic built from the RTL with changed parameters, channel at seven corners (the four
locked ones and tt, 1.62 V, 0 C; ff, 1.98 V, 85 C; ff, 1.62 V, 85 C, low R and C):

1. Four integration cycles and four settle cycles for every trial, ten start cycles. The
   search ended at the settled threshold, but at slow_cold the first trial read 17 mV below
   the same code held from the second trial on (about six codes), and every trial after a
   step of 16 codes still read 2.5 to 3.5 mV (about one code) off the held code.
2. As 1, with the DAC at full scale through the whole start. The first trial then read
   2 to 5 mV above the held code at tt, 1.62 V, 0 C, slow_cold and slow_hot: code 32 had
   too little time after the step down from 63.
3. Full scale for the first six start cycles, code 32 for the eight cycles before the first
   trial: first trial within 0.5 mV of the held code at those three corners.

## Fix

- The search starts with the DAC at full scale, in reset and for six cycles after it, so the
  replica's bias lines slew on 1.7 times the current of code 32. Code 32 then stands eight
  cycles before its trial.
- The trial of bit b opens b + 2 cycles after its code step (eight for bit 5 after the start,
  6 down to 2 for bits 4 to 0), since each halving of the step needs about one time constant
  less.
- The integration window is four clock periods, chopped after two, and Crep is eight plates
  of 18.45 um, scaled from 22.7 um by the shorter window and centred on channel runs: the
  mismatch samples at tt set the short end, ff, 1.98 V, 85 C the long one. With plates of
  18.4 um the 1 fC pulse at fast_cold and 10 pF peaked at 1.906 us (code 12); 18.45 um moves
  fast_cold to code 13 (1.871 us) and leaves the shortest mismatch sample at 1.697 us (scratch
  runs of the main and pulse benches).
- Calibration takes 64 cycles. The start that the search needs is the main bench's: VDD
  ramps from 0 to its level in 2 us, and rst_n is released 2 us after VDD is at its level
  (4 us after the ramp starts) or later.

Start conditions, scratch runs with the code held at 32 after the start, schematic, plates of
18.4 um: the first trial read within 0.3 mV of the later ones at slow_cold with the bench's
start, with rst_n released at 10 us, and with a 100 ns ramp and rst_n at 4 us (also at tt,
1.62 V, 0 C). With a 100 ns ramp and rst_n at 2.1 us it read 6 mV low at slow_cold (about two
codes), so a fast ramp still needs rst_n held 4 us from the start of the ramp.

With fix 3 and the graded settle (scratch, plates of 18.53 um), every trial after a step of
16 codes read within 0.7 mV of the held code at the seven corners, and the search ended at
code 24 at tt, 1.62 V, 0 C and 18 at ff, 1.98 V, 85 C.
