# Loop bench: no operating point at slow_mos_fast_passives

## Symptom
In `make crossings` at commit 96d99ca the loop bench gave no value at slow_mos_fast_passives (ss devices, bcs resistors, 1.08 V, -40 C). Its code-zero dc sweep could not find its first point: dynamic and true gmin stepping failed, then source stepping and the transient operating point, so the sweep aborted and the measure of the balance point failed. Codes -63 and +63, which follow in the same run, found theirs.

## Cause
The first point of the sweep (inp at 50 mV, inn at 0.3 V) starts from all nodes at zero, and the homotopies lose the gain stage and output on their way to it at this crossing. Hysteresis is off in this bench, so the state there is unique: out is low. The run was not taken further to find which node the homotopies lose.

## Fix
The bench sets `.nodeset v(outg)=0 v(out)=0`, the state of that point. A scratch copy of the failing run converged with it, with it plus the gain stage's select lines, and also with `.option gminsteps=0` alone, all three giving a code-zero balance of 0.642 mV. On the tree that adds this note, `signoff sim benches/crossings/crossings.toml loop` met loop_phase_margin at all four crossings (74.76 to 79.94 deg, slow_mos_fast_passives 75.69 deg), and `signoff sim signoff/gorse_trip.toml loop --corner typical` gave 75.63 to 78.26 deg, as before (schematic).
