# core layout: delay at slow_hot, code -63, on the extracted core

## Symptom
With the extracted core, the delay bench gives 163.9 ns at slow_hot, code -63, against the specification's 150 ns. Codes 0 and +63 give 123.2 and 116.5 ns there (`signoff sim signoff/gorse_trip.toml delay --corner slow_hot -j 2`). Typical (114.7 ns) and fast_hot (135.7 ns) meet the limit at every code.

## Cause
The same bench with the core as a schematic without wire loads (`--schematic`) gives 147.6 ns at slow_hot, code -63, so the circuit meets the limit there by only 2.4 ns before any wiring. The extracted core adds 16.3 ns at that code, and 4.5 to 6 ns at the other two. At code -63 the DAC sources its full scale into v1, which leaves the latch about half of its balance current, and the latch's nodes charge more slowly in proportion. The core's own wiring on those paths (ia 12.2 fF, ib 7.2 fF, d2 24.0 fF, v1 33.3 fF) is what the extraction adds. Which of these nets costs the most was not isolated.

## Fix
None in the layout. Shortening ia, ib and d2 can take a few femtofarads off latch nodes that the architecture's delay budget puts near 0.25 pF, which cannot close 14 ns. The margin has to come from the latch at half current, so the row stays in `signoff/pending`.
