# trim_search: reset value lost under d_cosim

## Symptom
In the first d_cosim deck, hyst_en read 0 at 1 us while rst_n was still low, although its reset value is 1. The Icarus testbench passed the same check.

## Cause
Verilator starts every variable at zero. The deck held rst_n low from time zero, so the model never saw a falling edge and the reset branch did not run until the first clock edge. Icarus treats the step from x to 0 at time zero as an edge, which hid the problem there.

## Fix
Every flop in trim_search now resets to zero. hyst_en comes from an inverted flop (`hysteresis_off`), so Verilator's starting state is already the reset state. The rerun deck read hyst_en at 1.2 V at 1 us. Benches should still clock during reset or give rst_n a real falling edge.
