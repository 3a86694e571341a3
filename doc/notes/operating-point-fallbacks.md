# Operating points from ngspice's transient fallback

When ngspice's Newton iteration, gmin stepping and source stepping all fail on an operating point, it ramps the sources in a transient and takes the state that the ramp leaves. That state is a valid solution, but on a latch it is whichever state the ramp happened to reach, so every such case is a fault to find.

## Where it happens

In the CI run of commit d3d92bc (`.ci/run` on a clean clone), read from the run folders' logs ("Transient op started"):

| Bench | Where | Operating points from the fallback |
|---|---|---|
| floor | typical, slow_cold, slow_hot, fast_cold | 5 to 7 of its sweep points at each |
| startup | slow_cold | 1, the second transient (inputs reversed) |
| loop | slow_hot | 1 |
| power | typical | 1 |
| half_unit (core configuration) | slow_cold | 2 |
| drift (command) | slow_cold, samples 1, 13 and 14, -40 C phases | 1 in each of 4 phase runs, and 1 more in sample 14 |
| trim (command) | typical, sample 7, window pass | 1 |

The trip, delay and function benches had none. signoff notes the cases of the deck benches and cannot see those of the two commands.

## Why, as far as it is known

The logs show the same start in every case: the first Newton iteration from ngspice's initial guess ends with NaN in the solution (seen with `set ngdebug`, "non-convergence, node vdd is nan"), then gmin and source stepping fail. This is the runaway of the unlimited PSP model that stops the transients (gain_stage-schmitt-timestep note), met at the first point instead of at a fold.

Two causes were tried on the trim bench's operating points (48 runs, extracted core, uncapped copies of the bench):

- The bench's ideal 2 uA reference, with 100 Mohm beside it, lets the first iterate put ibias at hundreds of volts. With a PMOS mirror output as the reference, the trim bench's fallbacks went from 1 of 48 to 0 of 48, but the half_unit bench at slow_cold went from 4 to 10, so it was not kept.
- The bias's two rhigh resistors print "V beyond vmax" before the stops. With them replaced by ideal resistors of the same value (one trim deck at slow_cold, with the PMOS reference) the first iteration ended without NaN. With them left out of the bias and the ideal reference kept, it still ended in NaN.

Neither removes the fallback everywhere, and the cause is not isolated.

## Whether the figures depend on it

- floor: the bench starts every point in the tripped-low state with a nodeset, and the tripped states are single states. Its figures were the same to six digits with and without the nodeset (floor-operating-point note).
- startup: the bench reads the decision 31 us after a supply ramp, so the starting state is overwritten by the ramp it checks.
- loop and power: hysteresis is off in the loop bench, which has one state at balance. The power bench reads 300 mV past the trip, where the comparator has one state.
- half_unit: hysteresis is off, and the ratio at slow_cold (0.494 to 0.500) agrees with the other corners.
- drift and trim: each run loads its code at 2.5 us and starts its triangle below the falling trip, so the latch state is set by the stimulus before any trip is read.

So the fallbacks are listed and not removed. The rule that an operating point from the fallback is a fault stays open for these benches.
