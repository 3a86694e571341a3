# input_stage: first cut of the current-comparing floor

The floor on vr now compares currents instead of voltages. One of M1's ten fingers (xmfs, gate on vr) feeds node h against one cascoded reference unit (xmfk, xmfkc). While M1 carries less than ten units, h sits near ground and the follower xmfi, from vdd to vr, sees a negative gate-source voltage. When the input is tripped high, M3 starves, Mcg pulls all of I5 from vr, and M1's current rises until its finger outruns the unit. h then rises and xmfi supplies the missing current into vr. This replaced the replica, level shift and sensor of the first circuit, whose level-shift source was in triode at every corner and whose clamp took the mirror loop at large positive codes. There is no level shift left, and the reference unit is saturated whenever the floor acts, because its cascode holds its drain near vbn.

## Symptoms
1. Tripped high at typical, M1 and M2 carried 12.2 uA against the intended 10 uA, and the supply took 35.9 uA (operating point at inp = 0.6 V, schematic).
2. The floor bench read 37 degrees at 40 MHz in the tripped-high state at typical, and the mirror loop read 38 to 47 degrees in the tripped-low state (floor bench, typical, schematic).
3. Gate capacitors added on h and vr changed nothing.

## Causes
1. The unit xmfk had h, near 1 V, on its drain, and a 4 um NMOS at 1 uA gains about 15% over that drain voltage. The follower's body effect also left xmfs at the edge of saturation.
2. The floor loop's dominant pole must be at h, because vr is a low-impedance node (the follower's source) in that state. h carried too little capacitance. In the tripped-low state M4 is off, so v1 loses half its conductance and the mirror loop's second pole halves.
3. Both capacitors were written with the node on the drain pin (d g s b), so they were junctions, not gates.

## Fixes
1. A cascode from vcg on the unit, and a follower of 20 um by 0.5 um. M1 is then bounded at 10.1 to 11.4 uA over the five corners (operating points at inp = 0.6 V, code zero, schematic), the tripped-high supply current at typical is 32.6 uA, and the power bench's worst case is 39.1 uW (typical, schematic).
2. A 4 um by 4 um NMOS gate on h, and an 8 um by 4 um NMOS gate on vr, which lowers the mirror loop's crossover from 21 MHz to 10 MHz at code zero (loop bench, typical, schematic).
3. The gates are now on the gate pin. The floor bench then gives at least 59.7 degrees in every tripped state at the five corners (schematic), and the mirror loop at balance gains margin (78.2 degrees at code zero, typical, loop bench).

## Why the floor bench reads a return ratio
The floor acts only in a tripped state, which is a steady operating point that lasts as long as the fault does, so its stability is that of a small-signal loop around that point. The floor senses vrg and drives vrd, so the probe that opens the mirror loop between them opens the floor loop too, and the double injection (voltage and current at the same point) accounts for the loading at both sides. In the tripped-high state M3 is off and the mirror loop has no gain, so the return ratio is the floor's alone. In the tripped-low state the floor is off (h at 0.009 to 0.031 V over the five corners) and the same probe reads the mirror loop with M4 off, which is kept in the row because it is the only loop at vr there. The output stage sits at a rail in both states, so the decision path that spoils the loop bench at full-scale codes is quiet here. A step response at the input was not used, because the pair, the latch and the output would slew along with the floor and the overshoot could not be laid to the floor loop.
