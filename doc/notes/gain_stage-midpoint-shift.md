# gain_stage: midpoint shift between the two hysteresis modes

## Symptom
In the first circuit, the trimmed midpoint with hysteresis on moved up to 0.82 mV at typical, 0.85 mV at slow_cold and 0.95 mV at fast_hot from the trip found with it off (whole sign-off run, schematic, 16 samples each), and 2 of the 48 trimmed offsets exceeded 1 mV (worst 1.21 mV at fast_hot). A run without mismatch at fast_hot already put the midpoint 0.49 mV from the off trip.

## Cause
With hysteresis on, that latch's rising trip used one side's cross-to-diode ratio and the falling trip the other's, each with the diode at twice the current density of the hysteresis-off trip. In strong inversion the diodes' threshold mismatch then counts with a different gm/ID in the two modes, so a share of the full load mismatch turned into shift. The trips also followed output conductance and the losing diode's conduction, which put a shift there even without mismatch. Quadrupling the slice area did not help, because the slice was not the cause.

## Fix
In the redesigned loads every mode compares the same two loads at the same density, at the point where the nodes meet, and only the slices differ between modes (gain_stage-latch note). The shift then follows the slices' own mismatch, weighted by their size of about 5% of the loads. The trim bench figures are in the gain_stage-latch note.

## Against the 0.3 mV budget
The present loads miss the budget: 0.66 mV worst over 48 samples (trim bench, slow_cold sample 2, sign-off run at 051fccc, extracted core). Three changes of the slices were tried on copies of the gain stage. The static figures below come from a scratch deck that finds the hysteresis-off trip and then both hysteresis-on trips with dc sweeps in 0.02 mV steps, at 27 C and 1.2 V, code zero, with the extracted core and the rest from the schematic.

| Slices (fingers x width / length, a then b) | Run | Hysteresis (mV) | Midpoint shift (mV) |
|---|---|---|---|
| 2 x 0.15 / 4 and 1 x 0.175 / 4 (present) | static, no mismatch, tt ss ff | 10.13, 10.57, 9.78 | -0.03, -0.19, +0.08 |
| the same | static, ss, 16 seeds | 9.95 to 11.67 | -0.68 to +0.14, sigma 0.19 |
| 8 x 0.15 / 16 and 7 x 0.15 / 24, same W/L, 16 times the area | trim bench, slow_cold, 16 samples | 15.4 to 16.4 | +0.46 to +0.70, sigma 0.064 |
| 2 x 0.15 / 4 and 1 x 0.15 / 4, the loads' own fingers | static, no mismatch, tt ss ff | 9.63, 9.69, 9.65 | +0.17, +0.18, +0.11 |
| the same | static, ss, 16 seeds | 9.10 to 10.73 | -0.30 to +0.48, sigma 0.18 |
| the same, load_b 22 fingers | static, no mismatch, tt ss ff | 10.2 | +0.30, +0.32, +0.25 |
| the same, loads 43 and 22 fingers | static, no mismatch, tt ss ff | 9.7 | +0.22, +0.24, +0.17 |

Long slices cut the spread as their area predicts, but at 16 and 24 um they carry about half as much current again as their W/L gives against the 4 um loads, so the hysteresis rose to the limit and the mean moved to +0.57 mV. Other long slices, both at one length (7 and 4 fingers at 24 um, 12 and 7 at 24 um, 5 and 3 or 6 and 4 at 16 um, static, no mismatch), kept the mean within 0.04 mV over tt, ss and ff, but their hysteresis moved by 16 to 21% between ss and ff, against under 1% with 4 um slices of 0.15 um fingers and 8% with the present ones. By hand, that spread does not fit in the margin at fast_cold (6.8 mV against the 6 mV limit, sign-off run). Slices of the loads' own 0.15 um fingers take the process out of the mean, which the 0.175 um finger of the present slice_b puts in, but leave a fixed +0.15 mV and the same spread, and they lower the hysteresis by about 8%. One more finger on load_a moves the mean by -0.08 mV and the untrimmed trip by -2.5 mV and lowers the hysteresis by 5%, and one more on load_b moves them by +0.13 mV and +4.7 mV.

The shift is the slices' mismatch weighted by their share of the loads, and that share is fixed by the hysteresis. Its sigma therefore falls only as the square root of the slice area, and with it the load area at the same hysteresis. The budget needs a sigma near 0.1 mV, so about three times the present area on every load and slice, and the gain stage note gives 0.6 pF more on g for only twice the loads. That is outside the per-node capacitance of architecture.md and the headroom that bounds the loads' inversion level, so the budget is out of reach with this latch, and the present slices stay. offset_trimmed, which the shift is part of, is met with it (at most 0.68 mV, sign-off run at 051fccc).
