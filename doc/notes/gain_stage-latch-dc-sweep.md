# gain_stage: g left floating between the two switch states

## Symptom
The first version of the ratioed loads moved g between ia and ib with pass switches driven by plain logic. The trip bench then failed on the schematic:

- With the switches driven through a NAND chain, the dc sweeps at slow_cold stopped with "timestep too small" at the trips of codes -63 (inp 0.2748 V) and +63 (inp 0.331 V).
- Driven from outg and one inverter, the code-zero sweep at slow_cold followed a state from inp 0.3048 to 0.3128 V with both switches off, g at 0.43 V, ia and ib both near 0.70 V and outg at 0.55 V. The bench read 20.6 mV of hysteresis and a 6.0 mV midpoint there.

## Cause
At slow_cold a switch pair passing 0.45 V measures about 8 kohm with its gates at the rails, and is off well before its gates reach mid-rail, because the short NMOS threshold is 0.51 V and the PMOS one 0.53 V. While outg passes mid-rail both switches are off and g keeps whatever voltage leakage gives it. The output stage has little gain when both nodes are high, so the simulator finds a dc solution in that state, and a sweep that reaches it stays there.

## Fix
A Schmitt trigger on outg drives the switches and the slice switches, so the select lines sit at the rails in every dc solution except at the trigger's own fold. With it, every sweep of the trip bench ran at the five corners and three codes.

The trigger brought a second, numerical failure. The trim bench stopped with "timestep too small" at a trigger edge in some samples (1 of 16 at typical, 3 of 16 at slow_cold and 2 of 16 at fast_hot). Four changes followed, with these results:

| Change | Trip bench, dc | Trim bench |
|---|---|---|
| about 10 fF of MOS capacitance on each select line | all sweeps ran | 1 of 48 failed (slow_cold sample 2, 205 us, hysteresis off) |
| select_b, between the ib switch and its hyst_en switch, held to ib with hysteresis off | all sweeps ran | 1 of 48 failed (typical sample 5, 85.8 us, hysteresis on) |
| weaker trigger feedback (0.15 um by 1 um, then 0.3 um by 0.5 um) | the floating state came back at slow_cold, or the operating point failed at two corners | not run |
| 4 fF of MOS capacitance on the trigger's inner nodes | the operating point failed at slow_cold | not run |

The second row, with the switches later made 0.5 um long (below), is the circuit on this branch. We also tried to do without the trigger: two long NMOS resistors (0.15 um by 20 um, near 1 Mohm) holding g between the nodes, which carry nothing at the decision. With plain inverters that version ran every trip-bench sweep, but the resistor on ib loaded the node during the search, and 6 of 16 trimmed offsets at typical exceeded 1 mV (worst 2.89 mV). Opening that resistor with hysteresis off, or keeping only the one on ia, brought back operating point failures at one to three corners of the trip bench. Every failing case went through ngspice's fallback to a transient operating point at a fold of the sweep, and that fallback is what each small change of the select logic moved.

With the PMOS trim DAC and the new fold and vr floor, the tripped ib node sits at 0.54 V at slow_cold. The 0.13 um switch in series with the ib side no longer passed it, g was left on leakage again, and the slow_cold trip bench needed a transient operating point at nearly every sweep point (246 in 15 minutes before it was stopped). All switches on g are now 0.5 um long. The trip bench then runs at typical, slow_hot, fast_cold and fast_hot and at slow_cold code zero, but the slow_cold sweeps of codes -63 and +63 and the delay bench's sweeps at slow_cold and fast_cold still stop with a failed operating point, and 1 of 16 trim samples at typical stops at a Schmitt edge. Moving the slice switches into the drains made slow_cold worse again. One transient operating point at slow_cold (inp 0.32 V, scratch deck) left the core itself in a second state, with v1 at 0.58 V, vr at 0.81 V and h at 1.02 V.

These failures are open.
