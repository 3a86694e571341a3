# trim_dac: full scale 3.7 times too large

## Symptom
The first DAC gave a full-scale current 3.7 times the design value at typical (operating point, schematic).

## Cause
The binary sinks were single wide devices while the unit diode was narrow. The narrow-width effect of the kit's NMOS makes a 1 um device much weaker per micron than a 32 um one, so the ratios were far from binary.

## Fix
Every sink and the unit diode are built from 1 um fingers (`ng` equal to the width in microns), so each bit is a whole number of identical units.
