# gain_stage: midpoint shift between the two hysteresis modes

## Symptom
Over 16 mismatch samples at typical, the trimmed midpoint with hysteresis on moved up to 0.90 mV from the trip found with it off (trim bench run with signoff sim, schematic, with the larger slice of that time). The budget is 0.3 mV, and one sample missed the 1 mV trimmed offset (1.13 mV).

In the whole sign-off run on the schematic with the final slice (W = 0.15 um, L = 6 um), the worst shift was 0.82 mV at typical, 0.85 mV at slow_cold and 0.95 mV at fast_hot, 16 samples each, and 2 of the 48 trimmed offsets exceeded 1 mV (worst 1.21 mV at fast_hot).

## Cause
With hysteresis off the trip is where the diode and cross devices of both sides balance. With it on, the rising trip depends on one side's cross-to-diode ratio and the falling trip on the other's, and the midpoint takes their mean. The two modes weigh the load mismatch differently, so more than the slice differs between them. Quadrupling the slice area did not reduce the worst shift.

## Status
Open. The row offset_trimmed stays on the pending list with this figure. Ways forward are a search that reads the midpoint with hysteresis on, or loads whose mismatch is small against the residual.
