# Channel: gain window at the slow corners with the merged blocks

## Symptom

With the DAC's start line fixed, the merged channel peaks within the window at every corner,
but the 1 and 10 fC pulses at slow_hot and slow_cold fall below 2.805 mV/fC. No single gain
scale fits every pulse at every corner. Main bench at 5 pF, schematic, commit 56178c7 (tt and
slow_hot from scratch decks of the main bench, which differ from the bench only in the nodes
that they save):

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| code | 24 | 32 | 41 | 12 |
| peaking time, 10 fC | 1.820 us | 1.797 us | 1.844 us | 1.857 us |
| gain at 1 / 10 / 60 fC (mV/fC) | 3.10 / 3.16 / 3.21 | 2.73 / 2.78 / 2.83 | 2.71 / 2.77 / 2.81 | 3.56 / 3.65 / 3.69 |
| pulses in window | 3 | 1 | 1 | 3 |

slow_cold and fast_cold come from `signoff sim` of the main bench.

The highest pulse over the corners is 60 fC at fast_cold and the lowest is 1 fC at slow_hot.
Their ratio is 1.360, against the window's 3.795 / 2.805 = 1.353.

## Cause

There are two parts.

1. The charge-to-voltage step Q/Cf is absolute. The kit's MIM model is ca (W + dw)^2, and
   both ca and dw move with the capacitor corner. For the CSA's 8.9 um plates this gives
   Cf at 0.871 of its typical value with low passives and at 1.139 with high passives, a
   ratio of 1.307. Every other term must fit into the 3.5% that is left.
2. The gain depends on the charge. At every corner, 1 fC reads about 1.8% below 10 fC, and
   60 fC reads 1.1 to 1.7% above it. X itself shows this: after the 1 fC step it loses
   about 0.55 mV of 11.9 mV in the first 3 us, then decays slowly. After 10 fC it loses
   2.2 mV of 120 mV, and after 60 fC 0.6 mV of 724 mV.

## Attempts

Each attempt is a scratch deck of the main bench at tt unless stated otherwise (schematic).

1. Reset stack from 9 to 14 units, which lengthens the slow decay by 14/9. The 1 fC gain did
   not move (3.1029 against 3.1019 mV/fC). After 30 us X kept 10.12 mV of the step against
   8.92 mV, but in the first 3 us it lost the same 0.55 mV. The fast part of the loss
   therefore does not come from the reset stack. The stack was left at 9 units.
2. Maximum step 20 ns, and separately reltol 1e-4: 1 fC at 3.101 and 3.103 mV/fC. The
   deficit is not numerical.
3. Pulse order swapped, so that 10 fC came at 45 us and 1 fC at 80 us. The 1 fC pulse then
   read 3.187 mV/fC, above the 10 fC gain, because it rode on the slow return of the 10 fC
   step. Solving both orders for a common gain and a common offset at each time gives
   3.147 mV/fC and an offset of -0.079 mV at 45 us. At that time X was still climbing at
   0.17 mV/us, because the preset had had only 4 us to settle after the precharge opened.
4. The precharge now opens with the strobe of bit 3, so that the preset has about 13 us.
   X is then flat from 38 to 45 us, start-up falls from 34.4 to 30.8 us, and the 1 fC
   deficit falls from 2.6% to 1.8% at tt and slow_hot. This change is kept (commit 56178c7).

## Still to do

The ratio must come down by at least 0.5%, and the gain then be centred, about 2.8% above
its present value. Two ways are open: find and remove the fast early loss on X after a small
step, or make the Cf plates larger with more of them in series. Four 12.6 um plates in series
bring the Cf ratio from 1.307 to 1.290, but they add two more floating nodes. Until one of them
is done, the merged channel cannot replace the landed one, whose gain holds at every corner.
