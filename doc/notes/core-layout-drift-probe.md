# core layout: the drift bench on the extracted core

## Symptom
With the core's layout named in `signoff/gorse_trip.toml`, `signoff sim signoff/gorse_trip.toml drift --corner typical --samples 2 -j 2` measured nothing: both runs stopped with "no such device or model name n.xdut.xcore.xinput.xm3.nsg13_lv_pmos".

## Cause
`benches/drift.sp` prints the width of M3 in every phase through `@n.xdut.xcore.xinput.xm3.nsg13_lv_pmos[w]`. The extracted netlist renames every device and draws M3 as four units, so that name no longer exists. The startup bench, which reads the node `xcore.vr`, still runs, because vr is labelled in the layout.

## Fix
Not made yet. The drift deck needs a check that the extracted netlist keeps, for example a node voltage, or the check must move to a schematic-only bench. Until then the offset_over_temperature rows give no figure on the extracted core.
