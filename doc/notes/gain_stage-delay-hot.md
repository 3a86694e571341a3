# gain_stage: delay over 150 ns at the hot corners

## Symptom
With the larger hysteresis slice (W = 0.3 um, L = 12 um) the delay bench gave 152.5 ns at slow_hot and 153.9 ns at fast_hot (schematic).

## Cause
Most of the time is spent in the load latch, as the node waveforms of the delay bench at those corners show. After the step, the losing node ib jumps to about 0.2 V within 20 to 30 ns and then rises at 1.2 to 1.6 mV/ns until it crosses ia, which is a net current of about 0.4 uA into roughly 0.25 pF of load, cross-coupled and sense gates. The input stage takes 15 to 20 ns and outbuf about 1 ns.

## Fix
The slice went back to W = 0.15 um and L = 6 um, which removes about 5 um2 of gate from each of ia and ib. The delay bench on the schematic then gave 123.6 ns at slow_hot and 122.3 ns at fast_hot, with the cross part at 1.035 of the diode. Shorter loads (L = 2 um at the same W/L) brought the hot corners near 105 ns on a trial copy (delay bench, schematic), but at a quarter of the load area, which doubles the load mismatch. That change was not taken.
