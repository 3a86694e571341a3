# gain_stage: the simulator stops at a Schmitt edge

## Symptom
ngspice stops a transient with "Timestep too small ... trouble with node vdd" (time step 2.5e-20 s) as the gain stage switches. In the whole sign-off run at commit 96d99ca (extracted core) it stopped 2 of 48 trim runs (slow_cold sample 12 and fast_hot sample 14, both at 355.5 us, in the hysteresis-off triangle), the drift run of typical sample 12 (before done is read), and the trip bench at slow_hot (69.8 us, on the triangle of code -63). In `make crossings` it stopped the trip bench at slow_cold_high and slow_mos_fast_passives. Which runs stop moves with small changes of the circuit or the ramp: the trip bench stopped at fast_cold and ran at slow_hot before its ramp was slowed, and the other way round after.

The stop does not need mismatch. A plain ramp at ss, 27 C and 1.2 V, code zero, stops at the rising trip (scratch deck, schematic core). There outg has crossed mid-rail once and win_b has just begun to rise when the step collapses, so it is the onset of the Schmitt trigger's regeneration and not a chattering decision.

## What the stops have in common
- In the one failure that repeats on every run, the floor bench's operating point at slow_cold, code -63, tripped low (floor-operating-point note), ngspice prints every node voltage as NaN when it gives up, with the same message, "trouble with node vdd". vdd is held by 20 pF and cannot move by a reltol in a step of 1e-20 s, so the message names the first node of a solution that has become NaN, not a node that moves.
- On one stopping transient (fast_cold, seed 7), the stop comes at the same time, 13.9226 us, with reltol 1e-3, gmin 1e-10 or itl4 200 instead of the bench's options, so it is reached at a state of the circuit and not through the tolerance.
- Turning the truncation-error control off (trtol 1000) does not remove it, so the step is not cut by truncation error but by iterations that fail.

So an iterate of some step reaches a bias where the kit's MOS model returns NaN, and from there no smaller step recovers. Which device and bias give the NaN is not isolated: ngspice prints the last iterate only once it is NaN.

## What was tried
A scratch deck (not a product bench) runs the whole comparator with hysteresis on over four triangles of 14 mV around the hysteresis-off trip, with mismatch, at each of the five corners. Each line is a copy of that deck or of the gain stage with one change.

| Change | Runs that stop |
|---|---|
| none (gear, reltol 1e-4, ngspice's own step limit of 20 ns) | 21 of 80 (16 seeds, five corners) |
| trtol 1000 | 24 of 80 |
| 20 fF on each internal node of the Schmitt trigger instead of 1 fF | 17 of 80 |
| select lines driven by two current comparators on ia and ib, with no logic gate in the loop, weak select switches | 2 of 80, but hysteresis 2.8 to 3.7 mV at fast_hot, under the 6 mV limit |
| steps of at most 10 ns | 4 of the 21 runs that stop without it |
| steps of at most 7 ns | 2 of those 21 |
| steps of at most 5 ns | 0 of those 21 |
| steps of at most 3 ns | 0 of those 21, and 0 of the 44 runs of the whole sweep that finished before the sweep was ended (all of fast_cold and slow_cold, 12 of fast_hot) |

Earlier copies ran on fast_cold with 10 or 20 seeds. abstol 1e-10 stopped 8 of 20, maxord 1 3 of 20, trtol 1 4 of 20, method trap 11 of 20, supply resistance 1 mohm instead of 2 ohm 4 of 20, and a copy with the six Schmitt devices and the select inverter at 0.5 um length still stopped in the trip bench's +63 sweep at slow_mos_fast_passives. On single stopping runs, vntol 2e-6 to 1e-5, abstol 1e-9, chgtol 1e-20, pivtol, pivrel and the KLU solver each moved which runs stop, without removing the stops.

A second transient inside the deck after a stop was tried on the trim bench. The second run finishes, but the log keeps the first run's "timestep too small", so signoff counts that run as failed. It is not used.

## Fix
The trim, trip and drift benches, whose stops left rows without a value, cap the time step at 5 ns (`tran 20n ... 0 5n`). The cost is time. One trim run at slow_cold takes 248 s instead of 88 s (3 ns takes 403 s). The function, startup, power and delay benches keep ngspice's own limit; none of their runs has stopped in a whole sign-off run. The cause in the model is not isolated, so a run that stops even at 5 ns stays possible and is failed as before. In the whole sign-off run at commit 051fccc every trim and trip run finished, and the drift run of typical sample 8 stopped at 50.3 us of its 125 C, 1.32 V phase.

## The drift bench at 3 ns
The stopped drift run (typical, sample 8) was run again from its own deck in the CI run at commit 953ca54, with one change each: steps of at most 4 ns, at most 3 ns, and 5 ns with `.option rshunt=1e12`. All three finished, with offsets within 0.0005 mV of each other in every phase (27 C, 1.2 V: -0.068 mV; 125 C, 1.32 V: -0.080 mV). The drift bench now caps the step at 3 ns, the limit with the most runs behind it (0 stops in the 65 scratch runs above and in this one). rshunt was not tried on the scratch deck, so one finishing run is all that stands behind it, and it is not used. The run at 3 ns took 6.7 minutes with eight simulations sharing the machine; the stopped run at 5 ns had taken 5 minutes in CI before it stopped. In the CI run of commit 913462b all 48 drift runs finished at 3 ns; sample 8 of typical gave the same offsets as its own deck above, and the 48 runs took about 60 minutes of that run on eight cores.
