# input_stage: the loop bench reads the supply at full-scale codes

## Symptom
The loop bench stopped at code -63 or +63 at some corners with "T has -180 deg at 1 Hz", so no margin could be read. The corner moved with small changes of the input stage and the DAC (loop bench, schematic):

| Version | Stops at | Low-frequency return ratio there |
|---|---|---|
| first circuit | typical, code -63 | 14.1 dB at -180 deg |
| new DAC, Mcg 1 um | slow_hot, code -63 | 69.7 dB at -180 deg |
| Mcg 2 um | fast_hot, code -63 | -17 at 1 Hz in a copy with vr opened by an inductor |
| Mcg 1 um, gate capacitor on vr | fast_cold, code +63, and fast_hot, code -63 | |
| narrow DAC switches (this version) | nowhere | 8.3 dB at fast_hot, code -63 |

## Cause
The bench opens the mirror loop at the comparator's trip with hysteresis off, so the latch and the output stages sit at their switching points and their small-signal gain is enormous. At a full-scale code the pair is not balanced at the trip (I4 = I3 ± It), so a change of M1 and M2's gate-source voltage does not split evenly between ia and 2 ib. The decision path sees about (I4 - I3) / (I4 + I3) of it, a third at code -63. The output stages then draw a supply current that moves vdd through the harness's 2 ohm, and M1's source is vdd, so this path reaches the mirror loop beside vrg. The return ratio at vr becomes the mirror loop's times (1 - r), where r is vdd's movement over vrg's with the loop open. Its size and sign are set by the latch and the output stages.

r was measured at code -63 on copies of the bench's deck, with vr opened by a 1 TH inductor and driven at 1 Hz through a 1 F capacitor. For this version it is -0.89 (typical), 0.003 (slow_cold), -0.36 (slow_hot), 0.52 (fast_cold) and 0.94 (fast_hot). An earlier version gave 13.8 at slow_hot. At code zero the pair is balanced and the share is close to zero.

The bench's own deck, copied with the supply resistance set to 1 mohm and read by the bench's post script, gives the mirror loop alone (this version, schematic):

| Corner | Code 0 | Code -63 | Code +63 | Low-frequency return ratio at code -63 |
|---|---|---|---|---|
| typical | 78.0 deg | 77.3 deg | 79.5 deg | 48.5 dB |
| slow_cold | 77.4 deg | 76.9 deg | 79.1 deg | 50.7 dB |
| slow_hot | 77.8 deg | 77.1 deg | 79.3 deg | 46.3 dB |
| fast_cold | 78.2 deg | 77.6 deg | 79.7 deg | 47.7 dB |
| fast_hot | 79.3 deg | 79.4 deg | 80.6 deg | 34.0 dB |

## Fix
None in the input stage. The path runs through the latch, the output buffer and the harness's supply, and no change to M1, Mcg or the DAC removes the share that an unbalanced pair passes to the decision. The row is met at every corner with this version (76.9 to 87.9 degrees, loop bench, schematic), but at fast_hot, code -63, the bench reads the loop through a low-frequency return ratio of 8.3 dB, against 34.0 dB with a stiff supply, so the pass there rests on the sign of r. The crossover itself is read correctly, because the decision path acts only well below it. The bench should read the mirror loop with the decision path quiet, for example a little past the trip, where the output stage sits at a rail, or with its supply held for the small-signal analysis.

## Bench change
The loop bench now feeds the gain stage, the output buffer and their standard cells from a supply of their own, with the same 2 ohm and 20 pF as the harness. The path through the shared supply is a question of supply rejection at the comparator's switching point, not of the mirror loop's stability. With the new gain stage the shared supply had stopped the bench at fast_hot, code +63 ("T has 180 deg at 1 Hz", extracted core in the whole circuit, schematic input stage in the bench). With separate supplies the bench reads 75.1 to 79.6 degrees at typical, slow_hot and fast_hot over the three codes, with 34 to 52 dB of low-frequency return ratio.
