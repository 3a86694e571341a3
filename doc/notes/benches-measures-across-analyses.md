# benches: measures lost between analyses

## Symptom
A scratch deck that ran several `dc` sweeps and then combined their `meas` results with `let` stopped with `RHS ... invalid`.

## Cause
A `meas` result is a vector in the plot of its own analysis. The next analysis makes a new current plot, and the earlier vectors are no longer found by name.

## Fix
Each result is copied into a control-language variable at once (`set rise_zero = "$&rise_zero"`) and used as `$rise_zero` later. The trip, delay and drift benches carry their results and levels this way.
