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

## Cause, seen in the Newton iterates
A voltage probe written in Verilog-A (benches/probe/probe.va, no current, prints its node at every evaluation after a set time) was placed on all 82 circuit nodes of the stopping trip run at typical (code zero, the falling trip at 175 us, uncapped with a 100 ns print step). It shows what ngspice does not print:

- The last accepted point is 174.986 us, with outg rising slowly through the trigger's input threshold and win_b just leaving the rail (1.1979 V). The next step is tried at 100 ns.
- In the first seven Newton iterations of that step outg swings between 0.76 and 0.83 V and ia between 0.314 and 0.320 V without converging. The solution that the step needs lies past the trigger's fold, and at 100 ns the node capacitances (C/h of about 0.2 uS on outg) are far below the loop's transconductances.
- The eighth iterate jumps to outg -4.0 V, schmitt_n 5.0 V and win_b 2.6 V, and within the iteration limit every node of the gain stage, the core and the bias reaches 1e9 to 1e15 V. There the models return NaN.
- ngspice then retries with smaller steps, but each retry starts from that NaN solution, so no step converges and the run ends at a step of 1e-19 s ("cause unrecorded", or "trouble with node vdd", the first node of a NaN solution).

So the stop is a Newton iteration that crosses the comparator's fold in one large step and runs away, because the kit's compiled PSP carries no step limiting, and it becomes fatal because the runaway reaches NaN. It happens where the input drives the latch slowly into its fold, that is on the slow ramps that read hysteresis-on trips, and rarely elsewhere. Of the 52 stops in the 199 uncapped trim runs of the attempts below, 47 came on the slow parts of the hysteresis-on triangle, three in the search (43 to 49 us), one on a fast part and one on the hysteresis-off triangle.

## Attempts at the cause
Each candidate was judged on 48 uncapped trim runs (tt, ss and ff, 16 samples each, 27 C, 1.2 V, extracted core, 100 ns print step, `signoff sim ... trim` on a scratch copy) and on the trip bench at the five corners (nominal, three codes each), both as they stood at commit bfea7f4 apart from the change named.

| Change | Trim runs that stop | Trip runs that stop |
|---|---|---|
| none | 11 of 48 | 4 of 5 |
| bench reference made a PMOS mirror output from vdd (2 uA into a 16 um by 4 um diode), so it cannot rise above vdd | 14 of 48 | 4 of 5 |
| each slice switched off at its gate (a transmission gate from g and a pull-down to vss) instead of at its source, so no slice node floats | 3 of the first 7, and four runs past 7 minutes each, so the sweep was ended | 5 of 5 |
| 20 fF on each inner node of the trigger | 8 of 48 (none of the 11 that stopped before) | 3 of 5 |
| the bias's two rhigh filter resistors left out (vbn and vcg straight from the reference stack), because their r3_cmc model warned of voltages beyond vmax before six stops | 11 of 48 | 4 of 5, with the PMOS reference as well |

Further single changes, on the trip bench only: the edge MOS capacitors replaced by 10 fF capacitors (3 of 5), 5 fF on each slice source (4 of 5), 100 fF on the trigger's inner nodes and the select lines (2 of 5), the same and 100 fF on outg (1 of 5), the trigger and select inverter at 2 um length with those capacitors (1 of 5), the trigger driven through an inverter from outg (1 of 5), that with 20 fF (1 of 5), 100 fF (2 of 5) or 0.5 um devices (3 of 5), and, as diagnostics only, `rshunt` of 1 Gohm (4 of 4 stopping corners) and 1 Tohm (3 of 4). Each change moves which runs stop, as it moves the steps, and none removes the stops. With the slow parts at 1 mV/us instead of 0.1 mV/us the trip bench stopped 0 of 5 times, at 2 mV/us 1 of 5. The drift bench at ngspice's own 20 ns limit (no cap, 48 runs) stopped once, in the search of typical sample 12 at 48.1 us.

The analysis agrees with these results. For a 100 ns step to stay well conditioned across the fold, C/h would have to exceed the loop's transconductance of 10 to 100 uS, which needs picofarads on every node of the trigger and the select lines. Slowing the trigger enough for the step control to follow it would take the same. The causes named in the design review (a floating slice source, the bench reference's compliance, the trigger's small inner nodes, the edge capacitors) each change the odds but are not the cause.

## Where the caps stand
Three recorded attempts and the further changes above did not remove the stop, so the caps stay where a run crosses the fold: the transients that read hysteresis-on trips, and the trim and drift searches, which stopped three times in the 199 runs. The benches are paced instead, so that the capped transients are short (ramp-rate and signoff-cost notes):

| Bench | Cap | Transients |
|---|---|---|
| trim | 5 ns | search with a 2 mV/us hysteresis-on triangle and a 1 mV/us hysteresis-off triangle (117.5 us), then a second run on the loaded code with 0.1 mV/us windows of 2.8 mV at the two trips (about 86 us) |
| drift | 5 ns in the search, 3 ns at the extremes | search with a 2 mV/us triangle (85 us), then one run of 26.5 us at each extreme |
| trip | 5 ns | at each code a 2 mV/us triangle (35 us), then 0.1 mV/us windows of 2.8 mV at its trips (about 88 us) |

The function, startup, power and delay benches step their inputs and keep ngspice's own limit. None of their runs has stopped.

In the CI run of commit d3d92bc no trim, trip or drift run stopped. A second draw of the mismatch samples (`signoff sim signoff/gorse_trip.toml trim drift --seed 2` on commit 7271333, extracted core) finished all 48 drift runs (offset_over_temperature at most 2.27 mV, slow_cold) and 47 of 48 trim runs (offset_trimmed at most 0.75 mV). The window pass of fast_hot sample 20010 stopped at 33.0 us, at its rising trip in the slow window, with the 5 ns cap. So 5 ns is not enough in every run either, and the stop stays open (signoff/pending, simulator_stop). The sign-off's seeds are fixed, so its own runs repeat.
