# Sign-off cost

A sign-off run costs what its transients cost, and a transient costs its point count. On this circuit a point of the whole comparator (extracted core, d_cosim search) takes about 3.5 ms of one core, so the 375 us trim run at a 5 ns step cap (75,000 points) took about 270 s whatever the circuit did. The caps are there because the simulator stops at the comparator's fold without them (gain_stage-schmitt-timestep note), so the cost was cut by pacing the benches and shortening the capped transients, not by removing the caps.

## Budget

The Verification map of the architecture gives the whole run 190 CPU-minutes, so that it ends within 30 minutes on eight cores and within CI's 120 minutes on two.

| Part | Runs | CPU-minutes, at most |
|---|---|---|
| trim | 48 | 40 |
| drift | 48 | 60 |
| trip, delay, loop, floor, function, startup, power | 31 | 25 |
| model | 5 | 20 |
| logic, reset, flow | 3 | 10 |
| faults, every rerun of their rows | up to 25 | 25 |
| core configuration, build, rules, tests | | 10 |
| total | | 190 |

## Before and after

Before is the CI run of commit bfea7f4 on a clean clone (131 min 44 s of wall time, 823 CPU-minutes, as recorded for that run). After is the CI run of commit d3d92bc on a clean clone with an empty HOME and nothing else running: 53 min 57 s of wall time and 354 CPU-minutes (the machine's busy time over the run, from /proc/stat). Points are the log's "No. of Data Rows", summed over a run's transients, and a run's seconds are its folder's first to last file time, read from build/signoff/gorse_trip. Runs shared the eight cores, so a run's seconds are close to its CPU time.

| Part | Runs | Points a run, before | Points a run, after | CPU-min, before | CPU-min, after | Share after |
|---|---|---|---|---|---|---|
| drift | 48 | 120,000 (3 ns cap) | 55,100 to 55,600 (5 ns search, 3 ns extremes) | 360 | 150 | 42% |
| trim | 48 | 77,000 (5 ns cap) | 42,700 to 43,300 (5 ns cap, two runs) | 232 | 103 | 29% |
| trip | 5 | 45,000 a code, three codes (5 ns cap) | 77,700 to 78,000 for three codes (5 ns cap) | 41 | 27 | 8% |
| delay | 5 | | 46,400 to 46,600 (2 ns step) | | 19 | 5% |
| function, startup, loop, floor, power | 21 | | 2,400 to 16,200 | 26 with delay | 12 | 3% |
| faults | 10 | | function 9,100 to 10,400; trip 77,700 to 78,000 | 47 minutes of wall time | 45 (13 min of wall time) | 13% |
| core configuration | 5 | | 6,000 | | 3 | 1% |

The build, the rule measurement and the tests take under two minutes.

## What changed

- The trim bench finds the trips on a 2 mV/us triangle after the search and reads them in 2.8 mV windows at 0.1 mV/us in a second ngspice run on the loaded code, instead of crossing 10 mV either side of 0.3 V at 0.1 mV/us. Its hysteresis-off triangle spans 5 mV either side instead of 20 mV.
- The drift bench loads the code at the first clock edge after reset instead of the third, and its triangles span 12 mV instead of 20 mV. Its search transient, at 27 C and 1.2 V like the trim bench's, is capped at 5 ns. The extremes keep 3 ns.
- The trip bench finds the trips on a 2 mV/us triangle and reads them in 2.8 mV windows, instead of 10 mV on either side of the hysteresis-off trip at 0.1 mV/us, and a second, longer triangle is no longer needed for a trip on the wrong side.
- The steering fault reruns the function row (five runs of about 80 s) instead of the trip bench.

The readings agree with the capped ones within 0.003 mV on the same samples (ramp-rate note).

## Open

The run is a miss against the budget: 54 minutes instead of 30, and 354 CPU-minutes instead of 190, before the model, logic and flow are added. On a two-core machine it would take about three hours, past CI's limit. The drift and trim benches are 71% of it. What is left to cut:

- The stop itself. Without a cap and with a 100 ns print step, the 375 us trim run of slow_cold sample 2 took 36 s instead of 271 s, so the trim bench would cost about 30 CPU-minutes.
- The drift bench's 3 ns extremes are 35,000 of its 55,000 points. 5 ns stopped one run in 48 before the phases were shortened.
- The search (55 us of each trim and drift run at 5 ns, about 11,000 points) is needed by every sample.
