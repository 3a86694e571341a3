# trim_dac: bit nodes shorted to the reference stack

## Symptom
With hysteresis off, codes of +-32 moved the trip by less than 0.3 mV (dc sweeps, schematic), and the function bench's search ended at code -55 on a part with no offset. The bit-5 sink carried 4 nA instead of 0.67 uA at the operating point.

## Cause
The steered bits were first named tap0 to tap5, and tap1 to tap3 were already the nodes of the series reference stack. The bits shorted the stack, and the unit diode got almost no current.

## Fix
The bit nodes are now bit0 to bit5 and bit_half. Bit 5 then carried 0.70 uA (operating point, schematic), and the range at typical is +40.2 and -39.3 mV (trip bench, schematic).
