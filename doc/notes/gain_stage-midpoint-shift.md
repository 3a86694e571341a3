# gain_stage: midpoint shift between the two hysteresis modes

## Symptom
In the first circuit, the trimmed midpoint with hysteresis on moved up to 0.82 mV at typical, 0.85 mV at slow_cold and 0.95 mV at fast_hot from the trip found with it off (whole sign-off run, schematic, 16 samples each), and 2 of the 48 trimmed offsets exceeded 1 mV (worst 1.21 mV at fast_hot). A run without mismatch at fast_hot already put the midpoint 0.49 mV from the off trip.

## Cause
With hysteresis on, that latch's rising trip used one side's cross-to-diode ratio and the falling trip the other's, each with the diode at twice the current density of the hysteresis-off trip. In strong inversion the diodes' threshold mismatch then counts with a different gm/ID in the two modes, so a share of the full load mismatch turned into shift. The trips also followed output conductance and the losing diode's conduction, which put a shift there even without mismatch. Quadrupling the slice area did not help, because the slice was not the cause.

## Fix
In the redesigned loads every mode compares the same two loads at the same density, at the point where the nodes meet, and only the slices differ between modes (gain_stage-latch note). The shift then follows the slices' own mismatch, weighted by their size of about 5% of the loads. The trim bench figures are in the gain_stage-latch note.
