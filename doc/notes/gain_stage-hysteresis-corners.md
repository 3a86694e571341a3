# gain_stage: hysteresis spread over the corners

## Symptom
With the first slice (W = 0.15 um, L = 8 um) the hysteresis was 9.6 mV at typical but 3.6 mV at fast_hot and 11.8 mV at fast_cold (dc sweeps, schematic).

## Cause
The latch's switching ratio depends on how far the low node falls towards triode, and that moves with threshold voltage. Low-threshold corners lose most of the feedback, so hysteresis falls at ff and 125 C even though gm/ID is lowest there. A narrow slice made it worse.

## Fix
The slice is now W = 0.3 um, L = 12 um (same ratio, four times the area) and the fixed cross part is 1.045 of the diode. The dc sweeps give 15.4 mV at typical, 14.6 at slow_cold, 12.2 at slow_hot, 15.4 at fast_cold and 6.2 at fast_hot, inside 6 to 16 mV with little margin. The spread under mismatch is a separate open item (hysteresis_mismatch).
