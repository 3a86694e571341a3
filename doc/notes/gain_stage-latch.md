# gain_stage: ratioed latch loads

The gain stage compares ia with twice ib. Both currents sink into NMOS loads that share one gate line g: xload_a (42 fingers) on ia and xload_b (21 fingers) on ib. A pair of switches joins g to whichever node is winning, so that node's load works as a diode and the other node's load as a mirror output. The decision is the point where ia and ib meet, and there every load has the same gate and drain voltage, so the trip is a ratio of finger counts at every corner. Hysteresis comes from two small slices on the same gate line, each enabled while the other node wins. A Schmitt trigger on outg moves the switches.

| Device | Size | Role |
|---|---|---|
| xload_a | 42 x (0.15 um by 4 um) | load on ia |
| xload_b | 21 x (0.15 um by 4 um) | load on ib |
| xslice_a | 2 x (0.15 um by 4 um) on ia | on while ib wins, and with hysteresis off |
| xslice_b | 1 x (0.175 um by 4 um) on ib | on while ia wins, and with hysteresis off |
| xselect_* | NMOS 4 um by 0.5 um with PMOS 2 um by 0.5 um | join g to the winning node |
| xschmitt_*, xwin_* | 0.3 um and 0.6 um by 0.13 um | Schmitt trigger on outg, select lines win_a and win_b |
| xedge_* | 1 um by 1 um | about 10 fF on each select line |
| xsense_*, xmirror_* | unchanged from the first circuit | output stage into outg |

## Why the cross-coupled NMOS latch could not be ratioed

The first circuit used diode and cross-coupled NMOS loads with a cross-to-diode strength beta near 1.13. A ratio latch trips at ia/ib = 2/beta rising and 2 beta falling only if, at the trip, the cross device on the losing node is saturated while that node's own diode still carries nothing. We checked both conditions on a single long NMOS (W = 2 um, L = 4 um, dc sweeps of the kit models in a scratch deck, not a product bench):

| Corner | Current density (uA per square) | VGS (V) | VDS for 95% of the current (V) | Diode current at that VDS + 30 mV, relative | Current lost for 0.15 V less VDS |
|---|---|---|---|---|---|
| typical | 2 | 0.31 | 0.195 | 0.20 | 6.6% |
| slow_cold | 2 | 0.375 | 0.265 | 0.14 | 6.7% |
| fast_hot | 2 | 0.225 | 0.160 | 0.65 | 31% |
| fast_hot | 8 | 0.385 | 0.250 | 0.44 | 6.0% |

At ff and 125 C the threshold of a long NMOS is near 0.03 V, so the losing node reaches the cross device's saturation voltage only where its own diode already carries half the winning current. Shorter devices do not help: L = 0.25 um raises the threshold but loses 40% or more of its current over the same 0.15 V. Even at slow_cold a long device loses about 7% of its current when its drain is 0.15 V lower, which is more than beta - 1. The hysteresis of such a latch is set by output conductance and by how far the losing diode conducts, and both move with corner. A scratch run of the gain stage on ideal currents with beta = 1.05 and the first circuit's unit device gave no hysteresis at slow_cold and slow_hot and 8 mV at fast_cold.

## Trip ratio and hysteresis

While ia wins, g is on ia, xslice_b is on and xslice_a is off. ib rises until the two nodes meet, and there

    ia / ib = A / (B + Sb)        (rising)

where A, B, Sb and Sa are the strengths of xload_a, xload_b, xslice_b and xslice_a. While ib wins the falling trip is ia / ib = (A + Sa) / B, and with hysteresis off both slices are on, g stays on ia and the trip is ia / ib = (A + Sa) / (B + Sb). The switches carry nothing at the trip, because both of their ends are at the same voltage. So the falling side is saturated at the trip at every corner by construction: its load has VDS = VGS, like a diode. What is left is headroom. At the trip the nodes sit at the loads' VGS, about 0.44 V at slow_cold and 0.17 V at fast_hot, while v1 is at 0.78 V and 0.56 V (trip bench deck at code zero, schematic), so M4 keeps at least 0.34 V. The switches must pass the winning node with 1.08 V on their gates at slow_cold. With the present core the tripped ib node sits at 0.54 V there, which a 0.13 um NMOS (threshold 0.51 V before body effect) no longer passes, so the switches are 0.5 um long. A 0.13 um pair measured about 8 kohm at 0.45 V (single-device operating point).

With ia = I3 + I4 and ib = I4, the input-referred trip is Vd = -ln(ia/ib - 1) / (gm/ID of M4). With sa = Sa/A and sb = Sb/B near 0.05,

    hysteresis = [ln((1 + sb)/(1 - sb)) + ln(1 + 2 sa)] / (gm/ID) = about 4 s / (gm/ID)

Only the pair's gm/ID moves it. The finger ratios give ln(I4 rise / I4 fall) = 0.202. With sa = sb the second-order terms of the asymmetric pair put the hysteresis-on midpoint about 0.15 mV above the hysteresis-off trip, so xslice_b was widened from 0.15 um to 0.175 um.

| Corner | gm/ID of M4 at 2.5 uA (gmid note) | Predicted hysteresis, code zero | Trip bench, code zero |
|---|---|---|---|
| typical | 19.6 | 10.3 mV | 10.2 mV |
| slow_cold | 23.4 | 8.6 mV | 8.8 mV |
| slow_hot | 15.5 | 13.0 mV | 13.2 mV |
| fast_cold | 23.7 | 8.5 mV | 8.2 mV |
| fast_hot | 15.8 | 12.8 mV | 12.6 mV |

The trip bench figures are dc sweeps on the schematic with the PMOS trim DAC; the gm/ID column comes from the first circuit's input stage. The prediction uses the gm/ID of M4 alone at 2.5 uA and ignores the rest of the input stage, which explains the remaining gaps. At the full-scale codes the trip sits at another I4 and so at another gm/ID: with the present DAC the bench gives 9.4 to 14.8 mV at +63 and 6.7 to 11.3 mV at -63 (results below).

## Inversion level

The loads run at about 3.5 uA per square at the trip (gm/ID near 12 at 27 C). Headroom at slow_cold bounds VGS to about 0.45 V, and matching per area favours strong inversion, because a load's current error is (gm/ID) sigma_VT. The midpoint shift does not depend on the inversion level here, because every mode compares the same two loads at the same current density. This is the main difference from the first circuit, where the trips used the diodes at twice the density of the hysteresis-off trip, and the change of gm/ID between the two turned load mismatch into midpoint shift.

## Mismatch terms

Kit mismatch is 3.9 mV um / sqrt(W L) for threshold and 0.5% um / sqrt(W L) for current factor per NMOS, plus 4 nm of width. At 27 C the input-referred factor is 2 / (gm/ID) = 0.102 V at typical.

| Term | Devices | Current error, one sigma | Input-referred, one sigma, predicted |
|---|---|---|---|
| offset (trimmed) | xload_a (25.2 um2) against xload_b (12.6 um2) | 1.7% | 1.7 mV |
| hysteresis | xslice_a (1.2 um2) and xslice_b (0.7 um2), weighted by s | 4.7% and 6.3% of each slice | 0.42 mV |
| midpoint shift | the same slices, half weight | | 0.21 mV |

The loads take a larger share of the untrimmed offset than the 0.95 mV planned in the architecture. The search removes it, and with the pair and M1:M2 (0.9 mV each) the untrimmed sigma is about 2.1 mV, as in the first circuit (the trim bench's codes have a sigma of 4 to 5 LSB). The slices set the hysteresis spread and the midpoint shift, so they are the parts to enlarge for more margin on the shift. Doubling every load halves the slice term but puts 0.6 pF on g.

## Delay

Before the step ib is 50 mV below its trip and the ib node sits near ground, pulled down by xload_b. 20 mV past the trip, I4 has grown by exp(0.02 gm/ID), which is 48% at typical and 36% at slow_hot, and about half of that growth, 0.45 to 0.6 uA, charges the ib node. The node carries drains only (xload_b, xslice_b, the switches, M4 and wires) and the gate of xsense_b, about 50 fF, and must rise about 0.35 V to meet ia. That takes 20 to 30 ns, and the input stage adds 15 to 20 ns. The delay bench gives 26 to 42 ns at code zero wherever it ran.

At code -63 the latch runs on I4 = I3 - It at the trip. With a full scale near 0.5 I4, as in the present DAC, I4 is 1.25 uA there and the estimate is at most twice the code-zero figure; the bench gives 40 to 50 ns. The earlier DAC (full scale near 0.88 I4, about 3 uA at fast_hot against I3 of 1.65 uA) left almost nothing at fast_hot, where the bench gave 107 ns.

## Results

All figures are from the schematic (core not drawn), `signoff sim` on this branch. Two sets are given, because the trim DAC and the input stage changed while the latch was designed.

With the PMOS trim DAC, whose full scale tracks I4, the new fold and vr floor, and the switches at 0.5 um:

| Row | Bench | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| hysteresis, code 0 / -63 / +63 (mV) | trip | 10.2 / 8.4 / 11.6 | 8.8 / no value / no value | 13.2 / 11.3 / 14.8 | 8.2 / 6.7 / 9.4 | 12.6 / 11.2 / 14.0 |
| delay, code 0 / -63 / +63 (ns) | delay | 32.8 / 39.6 / 31.4 | no value | 41.5 / 50.4 / 39.3 | 26.3 / no value | 33.3 / 39.9 / 32.2 |
| wrong decisions | function, startup | 0 | 0 | 0 | 0 | 0 |
| power, worst (uW) | power | 39.1 | | | | |

At slow_cold the sweeps of codes -63 and +63, and at slow_cold and fast_cold the delay bench's sweeps, stop with a failed operating point (gain_stage-latch-dc-sweep note). With the extracted core in place of the core's schematic, the trip bench gives 10.2 / 8.6 / 11.5 mV at typical, 13.2 / 11.4 / 14.7 at slow_hot, 8.2 / 6.6 / 9.3 at fast_cold and 12.5 / 11.2 / 14.0 at fast_hot, and the delay bench 35.7 / 46.4 / 33.4 ns at typical, 45.0 / 58.7 / 41.5 ns at slow_hot and 35.9 / 45.3 / 33.9 ns at fast_hot (codes 0 / -63 / +63); the runs at slow_cold did not finish within the time given them, and the delay bench was not run at fast_cold.

| Trim bench, PMOS trim DAC, 27 C, 1.2 V | typical | slow_cold | fast_hot |
|---|---|---|---|
| samples that ran | 15 of 16 (sample 14 stopped at a Schmitt edge, 84.7 us) | 15 of 16 (sample 13, 86.1 us) | 16 of 16 |
| offset_abs_mv, worst | 0.29 | 0.91 | 0.51 |
| hysteresis_mv | 10.10 to 11.45 | 10.45 to 11.95 | 9.79 to 11.16 |
| midpoint shift, mean and sigma (mV) | +0.02, 0.14 | -0.21, 0.20 | +0.14, 0.20 |
| midpoint shift, worst magnitude (mV) | 0.30 | 0.71 | 0.44 |

With the first trim DAC (full scale near 0.88 I4), the first fold and floor, and the switches at 0.13 um, every sweep ran:

| Row | Bench | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| hysteresis, code 0 / -63 / +63 (mV) | trip | 10.0 / 7.1 / 12.2 | 9.2 / 7.0 / 12.0 | 12.8 / 9.3 / 15.4 | 7.6 / 5.4 / 9.8 | 10.3 / 0.9 / 14.6 |
| delay, code 0 / -63 / +63 (ns) | delay | 29 / 40 / 29 | 27 / 33 / 23 | 39 / 58 / 36 | 23 / 31 / 24 | 38 / 107 / 37 |
| power, worst (uW) | power | 43.9 | | | | |
| wrong decisions | function, startup | 0 | 0 | 0 | 0 | 0 |

| Trim bench, first trim DAC, 27 C, 1.2 V | typical | slow_cold | fast_hot |
|---|---|---|---|
| samples that ran | 15 of 16 | 16 of 16 | 16 of 16 |
| offset_abs_mv, worst | 0.66 | 0.69 | 0.56 |
| hysteresis_mv | 9.63 to 11.44 | 10.13 to 12.08 | 9.13 to 10.82 |
| midpoint shift, mean and sigma (mV) | -0.03, 0.16 | -0.19, 0.17 | +0.14, 0.15 |
| midpoint shift, worst magnitude (mV) | 0.26 | 0.43 | 0.43 |

There, code -63 starved the latch at the fast corners, because that DAC's full scale (about 3 uA at fast_hot against I3 of 1.65 uA) left I4 at a few hundred nA at the trip. The present DAC fixes that: code -63 gives 6.7 to 11.3 mV and at most 50 ns wherever the benches ran.

The measured hysteresis spread (sigma 0.5 mV) is close to the predicted 0.42 mV. The midpoint shift has a sigma near the predicted 0.21 mV, but with the first trim DAC its mean moved with process: a static dc sweep on and off (scratch deck, 27 C, 1.2 V, code zero, no mismatch) gave -0.02 mV at tt, -0.19 mV at ss and +0.15 mV at ff, the same means as the trim bench. The 0.175 um slice finger beside 0.15 um load fingers is the likely cause, since a narrow-width effect differs by process. The shift therefore misses its 0.3 mV budget: 0.43 mV worst with the first trim DAC and 0.71 mV with the PMOS trim DAC, where the slow_cold mean is -0.21 mV and its worst sample (14) also gives the worst trimmed offset (0.91 mV).

## Hysteresis off, hot

With hysteresis off the stage still has a small dead band when hot: 0.35 mV at code zero, 0.76 mV at code -63 and 0.22 mV at code +63 at fast_hot, and at most 0.07 mV at ff, 27 C and 1.2 V (dc sweeps up and then down, no mismatch, scratch decks, schematic). The conducting select switch passes 5 to 6.5 nA, most likely gate current of its thin oxide at 125 C, into the node it joins, and the Schmitt trigger still drives the switches with hysteresis off, so that current follows the decision. The search runs at 27 C, where the band is under 0.1 mV. A hysteresis-off trip taken hot must be the mean of an up and a down sweep.

## Open items

- The dc-sweep failures at slow_cold and fast_cold are gone since the trip and delay benches find the hysteresis-off trip with a .dc sweep and read the hysteresis-on trips from a transient (whole sign-off run at commit 96d99ca: delay 27.3 to 58.4 ns at all five corners and three codes). The second core state met at slow_cold came from the bias, which was fixed (bias-dead-state note).
- Runs stop in the simulator at a Schmitt edge (gain_stage-schmitt-timestep note).
- Midpoint shift over mismatch: 0.66 mV worst against 0.3 mV (slow_cold, same run). The next step is slices made of the same 0.15 um fingers as the loads, with the second-order term taken up by one extra finger on xload_a, followed by larger slices.
