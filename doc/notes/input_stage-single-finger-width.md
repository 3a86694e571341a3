# input_stage: wide single fingers outside the model's range

## Symptom
On the schematic the limiter held d2 51 mV above v1 at every corner, where the limiter note had it within a few millivolts, and M2 copied M1 with an error of -0.2% (fast_hot) to -1.0% (slow_cold). The drawn core gave 1 to 3 mV and -0.02% (scratch dc sweeps at the hysteresis-off trip, code zero, schematic against the same netlist with the devices split as drawn).

## Cause
xm3 and xm4 were written as one 12 um finger and xmlim as one 24 um finger. The kit's device generator stops at 10 um a finger, and the PSP model does not scale beyond about 16 um: a single PMOS of 1 um length at VSG 0.4 V carries 3.59 uA at 16 um, 1.92 uA at 24 um and 0.73 uA at 30 um (single-device dc points at typical). The schematic limiter had about a third of the strength of the drawn one, which is four 6 um units. The sign-off rows were not affected, because they simulate the extracted core, whose units are 3 um and 6 um.

## Fix
xm3 and xm4 carry ng=4 and xmlim ng=4, as drawn, and the gm/ID sweep splits M1 into its ten fingers. The gm/ID note and the operating-point table were generated again after the change. Every MOS of the project is now within 10 um a finger.
