# Planted faults after the core was drawn

## Symptom
In the sign-off run at commit 051fccc neither circuit fault of signoff/gorse_trip.toml is caught. With sign_steering_swapped the trip bench gives the same figures as without it, at every corner. With slice_enable_swapped the trip bench stops on its slow-ramp check at every corner, so its row, hysteresis, gives no value rather than a failing one.

## Cause
sign_steering_swapped patches circuits/trim_dac.sp. Since the core was drawn, the trip bench simulates the core from its extracted layout, which the patch does not touch.

slice_enable_swapped leaves both slices on in either state, so the hysteresis-on trips fall within 1 mV of each other. They also move away from the hysteresis-off trip, on which the trip bench centres its slow ramp, and the bench stops because a trip lies outside that ramp (the rising trip at fast_cold is 0.300147 V and the falling one 0.29951 V). A copy of the bench whose slow ramp starts 2 mV before the hysteresis-off trip stopped in the same way at every corner.

## Fix
None yet, and both faults stay in signoff/pending. sign_steering_swapped has to be planted in the steering wiring of layout/core.tcl, and the trip bench needs a slow ramp that also covers a part whose trips lie away from its hysteresis-off trip.
