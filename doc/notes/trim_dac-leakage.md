# trim_dac: off-bit leakage at fast_hot

## Symptom
At fast_hot (ff, 1.32 V, 125 C) and code zero, the trip point was 12.5 mV low, and hysteresis was 3.2 mV (dc sweeps, schematic). The sign switch to ia carried 388 nA at the operating point although every bit was off.

## Cause
The bits were switched off at the source. At ff and 125 C an off `sg13_lv_nmos` leaks about 20 nA per micron at L = 0.5 um and still 10 nA per micron at L = 4 um (single-device runs at VDS = 0.2 V), which is half a unit per micron of sink. The 22 um of off switches drew their leakage out of ia.

## Fix
No sink is ever turned off. Each bit's current is steered either to the sum node or to vdd by a pair of narrow NMOS switches driven from trim and its complement. An off switch then sees a negative gate-source voltage. The sign switch to ia carries 0.47 nA at fast_hot and code zero (operating point, schematic), and the code-zero midpoint is +0.49 mV there (dc sweeps, schematic).
