# Trim, trip and drift benches: ramp rate

The trim, trip and drift benches read trip points from input ramps, so every trip they read carries the gain stage's lag at that ramp's rate. A trip read correctly must not move when the rate is halved. We hold each printed offset and hysteresis to a change under 0.05 mV at half rate.

## First ramps

The trim bench read both triangles at 1 mV/us, the trip bench at 0.5 mV/us and the drift bench at 2 mV/us. Halving the rate of the trim and drift benches (scratch copies of the decks with the ramp times doubled and the measurement windows moved with them, `signoff sim` at typical with 16 mismatch samples, extracted core, commit a12b84d) against the whole sign-off run at commit 1bcc042, whose benches simulate the same extracted circuit, gave:

| Bench | Figure | Change at half rate |
|---|---|---|
| trim | offset_mv (hysteresis-on midpoint) | +0.009 to +0.017 mV (15 samples that ran both times) |
| trim | hysteresis_mv | -0.24 to -0.26 mV (same 15 samples) |
| drift | every phase's offset | +0.018 to +0.035 mV (13 samples that ran both times) |

The midpoints hold, because the lags of the rising and falling trips are nearly equal and cancel. The hysteresis does not. It falls with the rate almost in proportion, which points to a lag of about 250 ns in each trip at these small overdrives, so at 1 mV/us the trim bench read about 0.5 mV more hysteresis than the static value. Three drift samples (5, 12 and 14) and one trim sample (16) stopped at a Schmitt edge in one of the two runs, so they give no comparison.

## Fix

The trim and trip benches now cross the 10 mV either side of the hysteresis-off trip at 0.1 mV/us and the rest of the triangle at 2 mV/us. In the trim bench the search leaves the hysteresis-off trip within half an LSB of 0.3 V, and in the trip bench a .dc sweep finds it first. A part inside the specification (hysteresis 6 to 16 mV, offset within 1 mV) has its hysteresis-on trips 2 to 9 mV from that point, so they fall on the slow ramp, and a trip that lies outside it fails the run. The hysteresis-off triangle of the trim bench stays at 1 mV/us, because it only feeds the midpoint shift. The drift bench prints offsets only and stays at 2 mV/us.

## Check at half rate

The trim bench was run again with the slow part at 0.05 mV/us instead of 0.1 mV/us (scratch copy of the deck at commit 96d99ca with `slow=50` and a longer transient, `signoff sim` at typical with 16 mismatch samples, extracted core), against the whole sign-off run at the same commit. On the 15 samples that ran both times, offset_mv moved by +0.001 to +0.002 mV and hysteresis_mv by -0.034 to -0.038 mV, both under 0.05 mV, and every sample found the same code. Sample 5 stopped at a Schmitt edge in the slower run (gain_stage-schmitt-timestep note). The trip bench uses the same slow ramp and was not run at half rate. Its hysteresis-off trip comes from a .dc sweep and needs no such check.

## Paced readings

The trim, trip and drift benches now read each figure at the rate that it needs, so that the transients that must keep a step cap are short (gain_stage-schmitt-timestep note). The trim and trip benches find both hysteresis-on trips on a triangle at 2 mV/us, then cross a window from 2.5 mV before to 0.3 mV past each of those trips at 0.1 mV/us, the rate checked above. A trip in the first 0.5 mV of its window fails the run. In the trim bench the window pass is a second ngspice run on the loaded code (same netlist and seed, so the same mismatch sample), and its hysteresis-off triangle spans 5 mV either side of 0.3 V instead of 20 mV. The drift bench reads midpoints only and keeps 2 mV/us, over 12 mV either side of 0.3 V instead of 20 mV.

The new benches were run against the capped ones on the same 16 samples at slow_cold (27 C, 1.2 V, extracted core, `signoff sim ... --corner slow_cold --samples 16`). The capped ones are the benches of commit bfea7f4, the drift bench cut after its search phase, because its extreme phases read hysteresis-off trips there (design review, C11).

| Bench | Figure | Largest change over the 16 samples |
|---|---|---|
| trim | offset_mv | 0.0007 mV |
| trim | hysteresis_mv | 0.0003 mV |
| trim | midpoint_shift_mv | 0.0021 mV, from the narrower hysteresis-off triangle |
| trim | code | none |
| drift | offset at 27 C and 1.2 V | 0.0008 mV |

The 2 mV/us trips lie 0.39 to 0.54 mV past the windowed ones on these samples (the lag of each trip), and up to 1.15 mV past them in the trip bench at fast_hot, code -63, inside the 2 mV that the window allows. At the extremes the drift bench now reads hysteresis-on midpoints, with 9.3 to 15.1 mV of hysteresis over the 16 slow_cold samples. The worst of them, sample 7 at 125 C and 1.32 V, gave -1.971 mV, against 1.97 mV read with hysteresis off in the CI run of commit 913462b.
