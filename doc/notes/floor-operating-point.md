# floor bench: the tripped-low operating point at slow_cold, code -63

## Symptom
Since the pair and limiter are written with four fingers as drawn (commit a12b84d), the floor bench's operating point at slow_cold, code -63, tripped low fails: gmin stepping, source stepping and ngspice's transient fallback all fail, and the last iterate is NaN at every node ("trouble with node vdd"). floor_phase_margin then gives no value at slow_cold. The tripped-low state at code zero at the same corner needs the transient fallback too, and passes.

## Cause
The same failure as in the gain_stage-schmitt-timestep note: an iterate reaches a bias where the kit's MOS model returns NaN, and no step recovers from it. Here the iterations start from ngspice's own guess, far from the tripped state. Which device gives the NaN is not isolated.

## Fix
The floor bench starts every operating point in the tripped-low state (`.nodeset` on outg, out and the gain stage's select lines). At 300 mV of overdrive each state has one operating point, so the start only steers the iterations. In a scratch copy of the slow_cold deck the three tripped-high states give the same out and h voltages to six digits with and without the start, and tripped low at codes 0 and +63 gives the same values too. With it the bench gives 60.2 to 68.4 deg at slow_cold and 58.1 to 71.1 deg at the other four corners (`signoff sim signoff/gorse_trip.toml floor`, schematic input stage and gain stage, on the commit that adds this note).
