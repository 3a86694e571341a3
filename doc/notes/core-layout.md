# Core layout

The core (input_stage plus trim_dac) is drawn by `layout/core.tcl` in Magic with the kit's MOS generator. `make layout` runs it in batch and writes `build/layout/core.gds` and a flat copy, `build/layout/core_flat.mag`, for the rule measurements. Every device is a generator cell of one finger with its gate contact at the bottom only. Wide schematic devices are drawn as parallel units of the size in the table at the top of the script, which LVS merges again. Routing is done by the script with a few fixed rules, described below, and every net, lane and trunk position is written out by hand in its tables.

![core layout](../core-layout.png)

## Floorplan

The cell is 65.96 x 154.37 um (10184 um2). It has four regions, each inside its own ring of ties, stacked from the bottom up. The extents are the centres of the ring strips, as `make layout` prints them.

| Region | Well and ties | Rows, bottom to top | Ring x (um) | Ring y (um) |
|---|---|---|---|---|
| dac | substrate, P+ ties on vss | DAC unit array (11 rows), DAC switches, reference row | -1.20 to 58.68 | 0.70 to 86.85 |
| pmos | n-well on vdd | inverter PMOS, fold and DAC divider PMOS, M1/M2 | -1.20 to 63.20 | 92.35 to 116.29 |
| pair | n-well on v1 | pair array (4 rows) | 5.26 to 24.46 | 121.79 to 154.11 |
| lim | n-well on d2 | Mlim (1 row) | 29.25 to 48.45 | 121.79 to 131.27 |

The reference row holds M5, Mcg, Mfl, Mnd and Msy, the half-unit sink and the four series taps of the DAC reference. The fold row holds Mb, Mrep, Msx, Mlh, the two Mpc units, Mcc, the six divider units and Mpout. Each inverter PMOS sits straight above its bit's switches, so that trim, its complement and the bit node each run on one short vertical trunk.

## Units

| Schematic device | Drawn as |
|---|---|
| M3, M4 (12/1) | 4 units of 3/1 each, in the pair array |
| M1, M2 (20/1) | 4 units of 5/1 each, interdigitated |
| Mlim (24/1) | 4 units of 6/1 |
| Mpc (8/0.5) | 2 units of 4/0.5 |
| DAC sinks and unit diode (1/4 per finger) | one 1/4 unit per finger: 63 sink units and 4 diode units |
| every other device | one device of the schematic's size |

## Pair array

The follower M3 (A) and its partner M4 (B) share a two-dimensional common-centroid array with a ring of dummies:

```
row 3   d d d d d d
row 2   d B A A B d
row 1   d A B B A d
row 0   d d d d d d
```

Both devices have their centroid on the centre of the array. Every dummy has its gate, source and drain on v1, the well's net, which LVS drops. All sources go straight down to the v1 tie strips in Metal1, so no source current flows in a shared lane.

The gate trunks of inp and inn stand 10.55 um either side of the array's centre (4.31 and 25.41 um), and the drain trunks of d3 and ib at 9.95 um (4.91 and 24.81 um). Row 1 has d3 in the lane nearest the devices and row 2 has ib there, and the gate lanes swap in the same way, so each side gets one short and one long stub. Because the gates sit at the centre of each unit, inp and inn end up with exactly the same lane length (27.5 um each). The drains sit on the left of each unit, so the mirror image of a drain is a source, and d3 carries 2.8 um less lane than ib (24.9 against 27.7 um, about 0.1 fF of Metal3). d3 and ib feed different nodes (the fold and the latch), so this does not unbalance the pair itself.

## M1 and M2

The mirror row is `d A B B A A B B A d` (A = M1, B = M2), with a dummy at each end tied to vdd in every terminal. Both devices have their centroid on the centre of the row. The gates share one lane (vr) and the sources go to the vdd ties.

## Trim DAC

The 63 sink units and the 4 diode units sit in a 9 x 9 array inside a dummy ring. The map is a table at the top of the script (`dac_map`, top row first; a digit is the bit, g the unit diode, d a dummy):

```
d d d d d d d d d d d
d 5 5 5 5 5 5 5 5 5 d
d d 5 5 5 5 5 5 5 d d
d 4 4 4 4 d 4 4 4 4 d
d 3 3 2 d 1 d 2 3 3 d
d d d g g 0 g g d d d
d 3 3 2 d 1 d 2 3 3 d
d 4 4 4 4 d 4 4 4 4 d
d d 5 5 5 5 5 5 5 d d
d 5 5 5 5 5 5 5 5 5 d
d d d d d d d d d d d
```

Every bit and the diode are point-symmetric about the centre unit (bit 0), so their centroids coincide. The dummies inside the array fill the places that no bit needs. The half unit (1/8) is not part of the array. It sits in the reference row beside the tap stack, because its new form (two units in series) is still to come. The switches, the inverters and the array are driven from the tables `dac_map`, `dac_lanes` and the switch row, so a new DAC schematic only changes those tables and the trunk positions of its nets.

## Routing

Each row has two sets of horizontal Metal3 lanes: the T lanes above the row take the sources and drains, and the B lanes below it take the gates. A source or drain rises to its lane as a Metal2 stub with a Via2 at the top. A gate drops in Metal1 to a Via1 0.9 um below the row and then in Metal2 to its lane. Nets that leave a row go up or down on a vertical Metal4 trunk, with a Via3 at each of their lanes. A lane may hold several nets side by side, and the script stops with an error when two of them would touch or when a net with more than one lane segment has no trunk.

Terminals on their region's tie net (vss in the substrate, vdd, v1 and d2 in the wells) need no lane. They run in Metal1 straight to the tie strip above the row, and a dummy's gate runs down to the strip below it. The supply trunks of vdd, vss, v1 and d2 meet their rings through a stacked via on the ring's top strip.

Every port of `core` and the internal net vr (which the startup bench reads) is labelled on its Metal4 trunk in the top cell.

## Ties and wells

Each region has a tie strip (0.36 um of P+ or N+ diffusion with contacts and Metal1) between every pair of rows and a ring around its rows. Every diffusion therefore lies within one row pitch of a tie. The n-wells of vdd, v1 and d2 are separate rectangles, more than 1.8 um apart.

## Extraction

`signoff run signoff/core.toml --only pex` gives 403.8 fF of wiring capacitance in all. The largest figures per net, each the sum of its coupling to every other net, are listed here beside the estimates that the subcircuits carried before the core was drawn.

| Net | Extracted (fF) | Former estimate (fF) |
|---|---|---|
| unit_gate | 140.8 | 5 |
| v1 | 31.3 | 8, plus 40 of n-well at the top level |
| vr | 20.0 | 5 |
| d2 | 18.9 | none |
| d3 | 12.6 | none |
| h | 11.1 | 2 |
| sum | 10.4 | 5 |
| ia | 10.8 | 10 at the top level |
| ib | 7.3 | 10 at the top level |

The v1 trunk runs from the pair down to the sign switch in the DAC, which makes most of its 31.3 fF. The loop bench still simulates the schematic with the old estimates (8 fF on v1 and 5 fF on vr), so the extracted v1 and vr are heavier than the loop bench assumes.

## Checks

| Check | Run | Result |
|---|---|---|
| DRC, the kit's KLayout deck | `signoff run signoff/core.toml --only drc,lvs,pex` | no violation |
| LVS, Magic and netgen | same run | 67 devices and 18 ports match |
| half_unit_ratio | `signoff sim signoff/core.toml half_unit --corner CORNER`, extracted | 0.688 (code +0) and 0.710 (code -0) at typical, 0.577 to 0.599 at fast_hot, 0.873 to 0.896 at slow_cold, against 0.45 to 0.55 |
| delay | `signoff sim signoff/gorse_trip.toml delay --corner typical -j 2`, extracted core | 87.8 ns at code 0, 123.1 ns at -63, 84.0 ns at +63 (schematic without the core's wire loads: 79.9 to 122.9 ns) |
| trip | `signoff sim signoff/gorse_trip.toml trip --corner typical -j 2`, extracted core | range +33.0 and -45.1 mV, hysteresis 6.6 to 14.0 mV, code-zero midpoint 0.7 mV (schematic: +33.7 and -46.2 mV, 6.4 to 14.2 mV, 0.3 mV) |

## Rule measurements

`make rules` runs `layout/rules.tcl` on the flat copy. It reads the layout's rects, takes the N+ area outside the n-wells and the contacted P+ substrate ties, and finds for each N+ cell of at most 1 um the nearest tie from its farthest corner. For the wide-metal rule it joins rects that share a whole edge, then checks every pair that faces across a gap where the wider one and the common run pass a row of the rule. On the drawn core it prints:

| Rule | Violations | Worst margin |
|---|---|---|
| LU.b (20 um) | 0 | 14.200 um: the farthest N+ lies 5.800 um from a tie, in Mcg (5 um wide), the tallest device of the reference row |
| wide-metal spacing, Metal1 to Metal5 and TopMetal2 | 0 | none applies: the only lines wider than 0.39 um are the 0.4 um via pads of the supply stacks, whose runs are 0.4 um |

The core draws no metal wider than 0.3 um on Metal1 and no wide run on the other layers, so the wide-metal rule finds nothing to measure there. Its known-answer layouts in `tests/cases/rules_*.mag` (written by `tests/rule_cases.tcl`) cover both rules just inside and just outside every limit.
