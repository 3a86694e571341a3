# gain_stage: hysteresis spread over the corners

## Symptom
With the first slice (W = 0.15 um, L = 8 um) the hysteresis was 9.6 mV at typical but 3.6 mV at fast_hot and 11.8 mV at fast_cold (dc sweeps, schematic).

## Cause
The latch's switching ratio depends on how far the low node falls towards triode, and that moves with threshold voltage. Low-threshold corners lose most of the feedback, so hysteresis falls at ff and 125 C even though gm/ID is lowest there. A narrow slice made it worse.

## Fix
The fixed cross part is now 1.033 of the diode, with the slice at W = 0.15 um and L = 6 um (0.1 of the diode). With the regulated floor in the input stage, the trip bench's dc sweeps give 13.6 mV at typical, 9.8 at slow_cold, 9.4 at slow_hot, 16.2 at fast_cold and 6.0 at fast_hot (schematic). The spread of 2.7 to 1 between fast_cold and fast_hot is wider than the 6 to 16 mV window allows, so one of the two corners misses by a fraction of a millivolt whichever way the ratio is set. fast_cold stays on the pending list until the latch is made less sensitive to the threshold voltage.

A slice four times larger (W = 0.3 um, L = 12 um) was tried to reduce the midpoint shift. It did not reduce the worst shift, and it added about 30 ns of delay at slow_hot, so it was taken out again.
