# drift: extreme phases read with hysteresis off

## Symptom
A load phase of the drift bench, run again from its deck with v(code_hyst) saved (slow_cold, sample 7, the bench of commit bfea7f4), read 0 V on the hysteresis enable 30 us into the phase, after done and the code had reached their bridges. So the four extreme phases read hysteresis-off trips, while offset_over_temperature asks for the hysteresis-on midpoint. The first version of the trim bench's window pass, a second transient in the same ngspice run, showed the same: its trips lay 0.5 mV either side of 0.3 V.

## Cause
After `reset` inside one ngspice run, the Verilator model of the search keeps its state, and the bridges start again from 0 V. Reset and load change done, half and the code, so those reach their bridges. hyst_en is high before and after, makes no event, and its bridge stays at 0 V. The first transient of a run is not affected, because the model starts from its reset state there (trim_search-cosim-reset note).

## Fix
The drift and trim benches run as commands that start a new ngspice run for each pass, on the same netlist and seed, so every pass draws the same mismatch sample (the drift measurement checks the reference diode's drawn width) and the search model starts from its reset state. The drift bench prints each phase's hysteresis enable and hysteresis, and the drift measurement fails a phase whose enable is below half its supply. On the 16 slow_cold samples the extreme phases now read 9.3 to 15.1 mV of hysteresis (ramp-rate note). Sample 7 at 125 C and 1.32 V gave -1.971 mV, where the CI run of commit 913462b had read 1.97 mV with hysteresis off.
