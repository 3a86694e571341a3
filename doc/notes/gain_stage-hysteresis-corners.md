# gain_stage: hysteresis spread over the corners

## Symptom
In the first circuit (diode plus cross-coupled NMOS loads), the hysteresis at code zero was 13.6 mV at typical, 9.8 mV at slow_cold, 9.4 mV at slow_hot, 16.2 mV at fast_cold and 6.0 mV at fast_hot (trip bench, dc sweeps, schematic). With the first slice (W = 0.15 um, L = 8 um) it had been 9.6 mV at typical, 3.6 mV at fast_hot and 11.8 mV at fast_cold.

## Cause
That latch did not switch at a device ratio. At its trip the losing node had to be above the cross device's saturation voltage while its own diode carried nothing, and a long NMOS cannot do both at ff and 125 C, where its threshold is near 0.03 V. The cross device also sat at a lower drain voltage than the diode it copied, and these devices lose about 7% of their current for 0.15 V less drain voltage, more than the cross-to-diode excess of 5 to 13%. Both effects move with threshold and temperature, so the hysteresis spread 2.7 to 1 between fast_cold and fast_hot. The analysis and the single-device runs behind it are in the gain_stage-latch note.

## Fix
The loads were redesigned so that the trip is taken where both nodes meet, with every load at the same gate and drain voltage, and the hysteresis comes from two small slices (gain_stage-latch note). With the PMOS trim DAC the trip bench gives 8.2 to 13.2 mV at code zero over the five corners, close to 0.202 / (gm/ID of M4), and 6.7 to 14.8 mV at the full-scale codes where its sweeps ran (dc sweeps, schematic).
