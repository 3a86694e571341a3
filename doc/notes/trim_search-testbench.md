# trim_search: testbench faults met on the first run

## $isunknown in Icarus 13
The first run reported 200 unknown outputs while every printed value was 0 or 1. In Icarus 13, `if ($isunknown(v))` and `if ($isunknown(v) == 1'b1)` are taken as true even when the function prints 0. The check now uses `^v === 1'bx`, which catches x and z. A copy of the RTL with one reset assignment removed made the check fail as it should (3 unknowns seen).

## Held start read the previous result
The held-start case polled `done` right after raising start, while done was still high from the previous search, so it stored the old code and failed. The case now waits one clock, as the single-pulse cases do, before polling.

## Mutation check
A copy of the RTL with the keep condition inverted gave 3 passed, 19 failed and a non-zero exit, so the code checks do bite.
