# gain_stage: the simulator stops at a Schmitt edge

## Symptom
ngspice stops a transient with "Timestep too small ... trouble with node vdd" (time step 2.5e-20 s) as the gain stage switches. In the whole sign-off run at commit 96d99ca (extracted core) it stopped 2 of 48 trim runs (slow_cold sample 12 and fast_hot sample 14, both at 355.5 us, in the hysteresis-off triangle), the drift run of typical sample 12 (before done is read), and the trip bench at slow_hot (69.8 us, on the triangle of code -63). In `make crossings` it stopped the trip bench at slow_cold_high and slow_mos_fast_passives. Which runs stop moves with small changes of the circuit or the ramp: the trip bench stopped at fast_cold and ran at slow_hot before its ramp was slowed, and the other way round after.

The stop does not need mismatch. A plain ramp at ss, 27 C and 1.2 V, code zero, stops at the rising trip (scratch deck, schematic core). There outg has crossed mid-rail once and win_b has just begun to rise when the step collapses, so it is the onset of the Schmitt trigger's regeneration and not a chattering decision.

## What was tried
A scratch deck runs the whole comparator with hysteresis on over four triangles of 14 mV around the trip at fast_cold, extracted core, with 10 or 20 mismatch seeds. Each line is a copy of that deck with one change.

| Change | Runs that stop |
|---|---|
| none (gear, reltol 1e-4) | 3 of 10 |
| abstol 1e-10 | 8 of 20 |
| maxord 1 | 3 of 20 |
| trtol 1 | 4 of 20 |
| method trap | 11 of 20 |
| supply resistance 1 mohm instead of 2 ohm | 4 of 20 |

A copy with the six Schmitt devices and the select inverter at 0.5 um length ran the ss, 27 C case and the trip bench at slow_cold_high to the end, but the trip bench at slow_mos_fast_passives then stopped in its +63 sweep. None of these removes the stop, so none was taken into the product. Further copies of the gain stage with other select and edge arrangements were run in the same deck and did not remove it either.

## Status
Open. The rows that the stopped runs feed give no value and are listed in signoff/pending. The cause is not isolated. The fix belongs in the circuit: the Schmitt trigger's internal nodes carry about 1 fF, and the select lines switch four large gates, so the next candidates are a trigger whose regeneration is bounded by a real capacitance on its internal nodes, and a hand-over of g that never leaves it between two conducting switches.
