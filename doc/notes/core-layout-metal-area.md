# core layout: minimum metal area

## Symptom
The first DRC run on the drawn core found 123 Metal2 shapes under 0.144 um2 (M2.d) and 18 Metal3 shapes under 0.144 um2 (M3.d).

## Cause
A gate's Metal2 stub ran 0.6 um from its Via1 to the nearest B lane, 0.2 um wide, so it held 0.12 um2. Lane segments that serve one or two terminals next to their trunk were as short as 0.54 um.

## Fix
The gate Via1 sits 0.9 um above the nearest B lane, and every lane segment is at least 0.8 um long. The kit's DRC deck then found no violation (`signoff run signoff/core.toml --only drc`).
