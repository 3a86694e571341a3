# trip: slow window too short for the fast triangle's lag

## Symptom
The first version of the paced trip bench placed each 0.1 mV/us window from 1.5 mV before to 0.3 mV past the trip found on the 2 mV/us triangle. At fast_hot, code -63, the falling trip lay 1.15 mV past the fast one, inside the first 0.5 mV of its window, and the run failed its window check (`signoff sim ... trip`, five corners, extracted core).

## Cause
The lag of each trip at 2 mV/us is 0.39 to 0.54 mV at 27 C (trim bench, slow_cold samples), but it grows hot, and at fast_hot, code -63 it reached 1.15 mV. A window that starts 1.5 mV early leaves only 1.0 mV for the lag once the 0.5 mV settling margin is taken.

## Fix
The windows of the trip and trim benches start 2.5 mV before the fast trip, which leaves 2.0 mV for the lag. The five corners then ran with the same figures as the capped bench of commit bfea7f4 (hysteresis 6.815 to 14.794 mV, range 18.73 mV up and 26.54 mV down).
