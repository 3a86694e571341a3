# core layout: the limiter's well left apart from M2

## Symptom
The first LVS run on the redrawn core found 43 nets against 42 in the schematic: the n-well and source of Mlim formed one net, and the drains of M2 another (`signoff run signoff/core.toml --only drc,lvs,pex`). DRC also found one Metal4 shape under the minimum area on the edge of the limiter's ring.

## Cause
The script gave a trunk only to nets with more than one lane segment and to labelled nets. d2 has a single lane, along the M2 drains, and otherwise only its stack onto the limiter's ring, so its trunk was drawn over the stack alone, 0.3 um long, and never reached the lane.

## Fix
Every trunk with a fixed position (the supplies, v1, d2 and the pair's nets) now runs over all of its net's lanes as well as its stacks. The next run matched 59 devices and 18 ports, and DRC was clean.
