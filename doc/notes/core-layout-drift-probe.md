# core layout: the drift bench on the extracted core

## Symptom
With the core's layout named in `signoff/gorse_trip.toml`, `signoff sim signoff/gorse_trip.toml drift --corner typical --samples 2 -j 2` measured nothing: both runs stopped with "no such device or model name n.xdut.xcore.xinput.xm3.nsg13_lv_pmos".

## Cause
`benches/drift.sp` prints the width of M3 in every phase through `@n.xdut.xcore.xinput.xm3.nsg13_lv_pmos[w]`. The extracted netlist renames every device and draws M3 as four units, so that name no longer exists. The startup bench, which reads the node `xcore.vr`, still runs, because vr is labelled in the layout.

## Fix
The drift deck now reads the width of the bias reference diode (xmref) instead, because the bias block stays a schematic while the core is simulated from its layout (`drift-temperature.md`). On the redrawn core, `signoff sim signoff/gorse_trip.toml drift --corner typical --samples 4 -j 2` ran every phase of all four samples on the extracted core and gave at most 1.19 mV (sample 1) against the specification's 3 mV.
