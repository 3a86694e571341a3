# gain_stage: delay over 150 ns at the hot corners

## Symptom
In the first circuit, with the larger hysteresis slice (W = 0.3 um, L = 12 um), the delay bench gave 152.5 ns at slow_hot and 153.9 ns at fast_hot (schematic). With the smaller slice it gave 124 ns at slow_hot, and 152 ns at fast_hot and code -24 in the review of that circuit.

## Cause
Most of the time was spent in the load latch. After the step the losing node ib rose at 1.2 to 1.6 mV/ns, a net current of about 0.4 uA into roughly 0.25 pF, because the cross-coupled and diode gates of both sides hung on both nodes.

## Fix
In the redesigned loads all load gates sit on the gate line g, which the winning node drives, so the losing node carries only drains and the output stage's gate, about 50 fF. With the PMOS trim DAC the delay bench gives 31 to 50 ns at typical, slow_hot and fast_hot for all three codes (schematic); at slow_cold and fast_cold its sweeps stop with a failed operating point (gain_stage-latch-dc-sweep note).
