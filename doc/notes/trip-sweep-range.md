# trip bench: trip outside the sweep at fast_hot

## Symptom
At fast_hot the trip bench failed with `meas dc rise_down` and `fall_down` "out of interval".

## Cause
The sweeps ran from 0.2 to 0.4 V. At fast_hot gm/ID is lowest and code -63 on the ia side moves the trip by more than 100 mV, below 0.2 V.

## Fix
Every sweep now runs from 0.1 to 0.5 V in 0.2 mV steps. The whole sign-off run on the schematic then gave a range of -130.6 mV at fast_hot and code -63.
