# Planted faults after the core was drawn

## Symptom
In the sign-off run at commit 051fccc neither circuit fault of signoff/gorse_trip.toml is caught. With sign_steering_swapped the trip bench gives the same figures as without it, at every corner. With slice_enable_swapped the trip bench stops on its slow-ramp check at every corner, so its row, hysteresis, gives no value rather than a failing one.

## Cause
sign_steering_swapped patches circuits/trim_dac.sp. Since the core was drawn, the trip bench simulates the core from its extracted layout, which the patch does not touch.

slice_enable_swapped leaves both slices on in either state, so the hysteresis-on trips fall within 1 mV of each other. They also move away from the hysteresis-off trip, on which the trip bench centres its slow ramp, and the bench stops because a trip lies outside that ramp (the rising trip at fast_cold is 0.300147 V and the falling one 0.29951 V). A copy of the bench whose slow ramp starts 2 mV before the hysteresis-off trip stopped in the same way at every corner.

## Fix
sign_steering_swapped now patches the steering devices in the floor and source rows of layout/core.tcl, where a slip in the device table would put it, and its fault entry rebuilds the layout (`make layout`). On a copy with the patch, `signoff sim signoff/gorse_trip.toml trip --corner typical` (extracted core) gave range_up_mv = -32.54 and range_down_mv = -22.41 mV, so trim_range_up fails as the fault entry says. The schematic copy of the steering in circuits/trim_dac.sp is unpatched; LVS of the core would fail on the patched layout too, but the fault is judged by the trip row.

The trip bench now runs the triangle a second time when a hysteresis-on trip lies outside its slow parts, with the slow parts starting 10 mV before the hysteresis-off trip as well (lead), and fails the run only if a trip lies outside that too. It prints the hysteresis as read, so a latch that has lost its feedback gives a figure near zero, which the row's lower limit of 6 mV fails, instead of no value. On a copy with slice_enable_swapped at typical the first triangle put the code-zero trips at 0.30066 V rising and 0.300112 V falling, 4.6 and 5.1 mV below the hysteresis-off trip (0.30525 V, the rising trip of a latch that now has hysteresis with hyst_en low), and the second gave hysteresis_mv = 0.1154. Without the fault, the same bench at typical gave the figures of before: hysteresis 8.56 to 11.60 mV, trim range 22.41 mV up and 32.54 mV down, and no second triangle ran.

In the CI run of commit 913462b, signoff caught both faults (faults check: 2 of 2 passed, 2281 s).
