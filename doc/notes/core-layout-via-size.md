# core layout: vias that were never drawn

## Symptom
The first drawn core passed DRC, but LVS found 329 nets in the layout against 45 in the schematic, and the extracted netlist had no port names. The written GDS held no Via1, Via2 or Via3 shapes in the top cell, and the Magic log carried 569 lines such as "Via2 width must be at least 0.2um".

## Cause
The layout script drew each via through the kit's `sg13g2::via1_draw` to `via3_draw` on a 0.2 um box. Those procedures convert the box width with `magic::i2u`, which under the `units microns` setting of the kit's magicrc divides a width that is already in microns. Every via then looked too small, and the procedure printed a message and returned without painting. Magic does not stop on it.

## Fix
The script paints each via itself: the 0.2 um cut and its two metals, each extended by 0.045 um along its own wire for the end cap. After the change LVS matched 67 devices and 18 ports (`signoff run signoff/core.toml --only drc,lvs`).
