# core layout: gate vias on 0.13 um devices

## Symptom
A trial cell with one of each device size, drawn by the kit's MOS generator with its default options, failed M1.b, M2.b and V1.b in the kit's DRC deck at every 0.13 um device (the inverters), and M1.d and M2.d at the smallest ones.

## Cause
With a gate via on each end, the generator places the gate's Via1 and Metal2 within 0.1 um of the source and drain vias when the gate is only 0.13 um long. At 0.3 um width the source and drain Metal1 and Metal2 are also smaller than the minimum areas.

## Fix
Every device is drawn with its gate contact at the bottom only and without the generator's gate via (`topc 0 viagate 0`). The script drops the gate in Metal1 to its own Via1 0.9 um below the row, and gives the smallest devices' sources and drains a short Metal1 and Metal2 extension. In the trial cell only the minimum-area and latch-up findings were left, which the core's extensions and tie strips answer, and the drawn core passed the deck (`signoff run signoff/core.toml --only drc`).
