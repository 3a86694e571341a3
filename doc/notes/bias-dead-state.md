# bias: a state with no current at slow_cold

## Symptom
After the supply ramp of the startup bench at slow_cold, vcg sat at 0.14 V and vbp at 0.92 V (vdd 1.08 V), where the other corners gave vcg 0.49 to 0.68 V and vbp 0.16 to 0.48 V below vdd. The decisions at +-30 mV were still right, so the bench's only figure, wrong_decisions, passed. The same core state (v1 0.58 V, vr 0.81 V, the floor's node h near 1 V) had turned up in a transient operating point of the trip bench (startup and trip benches, slow_cold, extracted core).

## Cause
The vbp line was made by an NMOS reference unit with a cascode whose gate is vcg, and vcg by a replica stack fed from four vbp units. Each line needed the other to carry current, so both off was a second stable state. At slow_cold the thresholds are high enough that leakage did not lift the block out of it. The ramp left the block there, and the transient ran in that state for the rest of the bench.

## Fix
The reference current now runs through the Mcg replica (four Mcg units at 0.5 uA) and then the reference diode, so vcg and vbn both come straight from the reference, and the vcg replica's own feeder is gone. The densities are the ones of the old replica, so d3 still sits at vbn. The startup bench now also prints the current of the vbp line, and the project row startup_bias holds it to 0.9 to 1.1 uA at every corner. With the old bias that row reads 1.1e-6 uA at slow_cold; with the new one it reads 0.998 to 1.009 uA at the five corners (startup bench, extracted core). The bias also draws 1 uA less.

## Compliance of the reference input
The reference input ibias now sits at the top of the stack, at vcg, and no longer at one NMOS diode. At slow_cold it reads 0.839 V with vdd at 1.08 V (operating point of a scratch deck at slow_cold, code zero, schematic), so the source that feeds the 2 uA reference must stay in saturation with 0.24 V across it. The first bias left 0.67 V there. The benches feed the reference from an ideal 2 uA source, so none of them can see a source that runs out of headroom. The chip's reference must be specified for this compliance.
