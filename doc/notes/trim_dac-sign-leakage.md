# trim_dac: the sign moves the trip at fast_hot

## Symptom
At fast_hot the half-unit bench read 0.547 on the raising side and 0.506 on the lowering side (core configuration, schematic). Code +1 moved the trip by 0.561 mV and code -1 by 0.512 mV, while the operating-point table gives a step of 0.514 mV a code at ff and 125 C. Every state with the sign at 1 sat about 0.05 mV higher than it should.

## Cause
The off switches and the transmission gates on the sum node are PMOS diffusions in an n-well at vdd, with their gates at vdd. At 125 C and ff they leak into sum even with every bit dumped. At code zero 0.5 nA flowed from sum into v1 (operating point, fast_hot, schematic). The sign decides whether that current reaches v1, where it lowers the trip, or ia, where it raises it, so the sign bit alone moved the trip by about a tenth of an LSB. The half-unit bench measures the half unit from code zero with the sign at 0, so the raising side carried the whole shift.

## Fix
The bit switches went from 0.5 um to the narrowest PMOS (0.15 um by 0.5 um), which still passes bit 5's 0.63 uA with its gate at ground, and the transmission gates from 1 um to 0.3 um. The raising side at fast_hot then reads 0.518 and the lowering side 0.503 (half-unit bench, schematic).
