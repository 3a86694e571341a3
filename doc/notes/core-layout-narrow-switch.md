# core layout: gate contact of the narrow DAC switches

## Symptom
The first DRC run on the redrawn core found 56 Metal1 spacing errors (M1.b, 0.18 um), all in the DAC switch row (`signoff run signoff/core.toml --only drc,lvs,pex`).

## Cause
The switches are PMOS of 0.15 um by 0.5 um. The kit's generator widens the diffusion around each source and drain contact, so their Metal1 pads reach down past the channel. The gate contact below spans the whole 0.5 um gate length, and its Metal1 then comes within 0.15 um of both pads, corner to corner. Wider devices keep their contact pads inside the channel width and pass.

## Fix
For devices under 0.3 um wide the script asks the generator for a gate contact of half the gate length (`polycov 50`). The contact is then 0.18 um wide and its Metal1 lies 0.22 um from the pads. The same run then found no violation.
