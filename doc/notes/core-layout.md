# Core layout

The core (input_stage plus trim_dac) is drawn by `layout/core.tcl` in Magic with the kit's MOS generator. `make layout` runs it in batch and writes `build/layout/core.gds` and a flat copy, `build/layout/core_flat.mag`, for the rule measurements. Every device is a generator cell of one finger with its gate contact at the bottom only. Wide and multi-finger schematic devices are drawn as parallel units of the size in the table at the top of the script, which LVS merges again. The device groups, the DAC map and the rows are tables in the script, and the script does the routing from them with a few fixed rules, described below.

![core layout](../core-layout.png)

## Floorplan

The cell is 70.06 x 190.60 um (13353 um2). It has five regions, each inside its own ring of ties, stacked from the bottom up. The extents are the centres of the ring strips, as `make layout` prints them.

| Region | Well and ties | Rows, bottom to top | Ring x (um) | Ring y (um) |
|---|---|---|---|---|
| dac | n-well on vdd | feeder diode (5 rows), DAC unit array (11 rows), DAC switches | -1.20 to 65.50 | 0.70 to 102.71 |
| nmos | substrate, P+ ties on vss | inverter NMOS, fold, floor | -1.20 to 48.24 | 109.31 to 130.66 |
| pmos | n-well on vdd | Ib and sign steering PMOS, M1/M2 | -1.20 to 67.30 | 137.81 to 150.82 |
| pair | n-well on v1 | pair array (4 rows) | 5.26 to 24.46 | 157.42 to 189.74 |
| lim | n-well on d2 | Mlim (1 row) | 29.25 to 48.45 | 157.42 to 166.90 |

The fold row holds the floor's reference unit (xmfk) with its cascode (xmfkc), Mcg, M5 and the DAC feeder's reference unit (xmuf) with its cascode (xmuc). The floor row holds the follower xmfi, the gate capacitors on h (xmfc) and vr (xmcv), and the NMOS half of the sign steering with the sign inverter's NMOS. The PMOS half of the steering and the sign inverter's PMOS sit at the end of the Ib row in the region above, so that sum, v1, ia, trim6 and sign_b stay short. v1 and ia are the nodes the loop and the delay care about, and they run from the pair and the limiter down to the steering only, not into the DAC region.

## Units

| Schematic device | Drawn as |
|---|---|
| M3, M4 (12/1) | 4 units of 3/1 each, in the pair array |
| M1, M2 (20/1, 10 fingers) | 10 units of 2/1 each, in the mirror row |
| xmfs (2/1) | one unit of 2/1, in the middle of the mirror row |
| Mlim (24/1) | 4 units of 6/1 |
| M5 (4 fingers), xmfk, xmuf | NMOS reference units of 1/4 |
| Mcg (3 fingers), xmfkc, xmuc (2 fingers each) | NMOS units of 1/1 |
| Ib (xmb, 6 fingers) | 6 PMOS units of 1/4 |
| xmfi (20/0.5, 4 fingers) | 4 units of 5/0.5 |
| xmcv (8/4) | 2 units of 4/4 |
| DAC sources (63 fingers), half unit (2), feeder diode xmud (51) | PMOS units of 1/4 |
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

The gate trunks of inp and inn stand 10.55 um either side of the array's centre (4.31 and 25.41 um), and the drain trunks of d3 and ib at 9.95 um (4.91 and 24.81 um). The v1 trunk stands on the centre itself. Row 1 has d3 in the lane nearest the devices and row 2 has ib there, and the gate lanes swap in the same way, so each side gets one short and one long stub. Because the gates sit at the centre of each unit, inp and inn get the same lane length inside the array (27.5 um each, from the script's geometry). The drains sit on the left of each unit, so the mirror image of a drain is a source, and d3 carries 2.8 um less lane than ib there (24.9 against 27.7 um, about 0.1 fF of Metal3). d3 and ib feed different nodes (the fold and the latch), so this does not unbalance the pair itself.

## M1, M2 and the floor's sense device

The mirror row is `d A B B A A B B A A B F B A A B B A A B B A d` (A = M1, B = M2, F = xmfs), with a dummy at each end tied to vdd in every terminal. A and B each have their centroid on the middle unit, which is xmfs, the device that the floor compares with one reference unit as a tenth of M1. It therefore sees the same gradient as M1's average finger. All gates share one lane (vr) and the sources go to the vdd ties. The lanes above the row carry v1 and d2 with an empty lane between them, which took 3.9 fF off v1.

## Trim DAC

The 63 source fingers and the two half-unit fingers sit in a 9 x 9 array inside a dummy ring, and the 51 fingers of the feeder diode (xmud) in five rows below it. All are PMOS units of 1 um by 4 um in one n-well on vdd. The map is a table in the script (`dac_map`, top row first; a digit is the bit, h1 and h2 the half unit, u the feeder diode, d a dummy):

```
d d d d d d d d d d d
d 5 5 5 5 5 5 5 5 5 d
d d 5 5 5 5 5 5 5 d d
d 4 4 4 4 d 4 4 4 4 d
d 3 3 2 d 1 d 2 3 3 d
d d d d h1 0 h2 d d d d
d 3 3 2 d 1 d 2 3 3 d
d 4 4 4 4 d 4 4 4 4 d
d d 5 5 5 5 5 5 5 d d
d 5 5 5 5 5 5 5 5 5 d
d d d d d d d d d d d
d u u u u u u u u u d
u u u u u u u u u u u
u u u u u u u u u u u
u u u u u u u u u u u
d u u u u u u u u u d
```

Every bit is point-symmetric about the centre unit (bit 0), and the half unit's two series fingers stand either side of it, so all centroids coincide. h1 has its source on vdd and h2 its source on h1's drain (half_mid). The rows of the array keep three T lanes each, so they stand at one pitch, and the dummy row under the array separates it from the feeder. The feeder's NMOS reference unit and cascode are in the fold row.

Each bit's on switch, dump switch and inverter PMOS form one group in the switch row above the array, and the inverter's NMOS stands straight below its PMOS in the logic row of the next region, so each bit's code line and its complement run on short trunks.

## Routing

Each row has two sets of horizontal Metal3 lanes: the T lanes above the row take the sources and drains, and the B lanes below it take the gates. A source or drain rises to its lane as a Metal2 stub with a Via2 at the top. A gate drops in Metal1 to a Via1 0.9 um below the row and then in Metal2 to its lane. Nets that leave a row go up or down on a vertical Metal4 trunk, with a Via3 at each of their lanes. A lane may hold several nets side by side.

The supplies, the well nets v1 and d2, and the pair's inp, inn, d3 and ib have trunks at fixed places, given as an offset from a region's ring (the pair's four symmetric about its centre). Every other net that uses more than one lane, or carries a label, gets a trunk placed by the script: the tallest first, each as near as it fits to the middle of its narrowest lane segment of two or more terminals. A trunk fits when it keeps 0.5 um from every other trunk beside it and its lane segments, stretched out to it, keep 0.3 um from the other segments in the same lane. The script prints every trunk position and stops when a trunk does not fit or two segments meet.

Terminals on their region's tie net (vdd in the n-wells of dac and pmos, vss in the substrate, v1 and d2 in their wells) need no lane. They run in Metal1 straight to the tie strip above the row, and a dummy's gate runs down to the strip below it. The trunks of vdd, vss, v1 and d2 meet their rings through a stacked via on the ring's bottom strip.

Every port of `core` and the internal net vr (which the startup bench reads) is labelled on its Metal4 trunk in the top cell.

## Ties and wells

Each region has a tie strip (0.36 um of P+ or N+ diffusion with contacts and Metal1) between every pair of rows and a ring around its rows. Every diffusion therefore lies within one row pitch of a tie. The two n-wells on vdd, and those of v1 and d2, are separate rectangles, at least 3 um apart.

## Extraction

`signoff run signoff/core.toml --only drc,lvs,pex` on the layout of commit b2ec6e1 gives 513 fF of wiring capacitance in all. Each figure below is the sum of a net's coupling to every other net in the extracted netlist, beside the estimates that the subcircuits carried before the core was drawn.

| Net | Extracted (fF) | Former estimate (fF) |
|---|---|---|
| ug (the DAC's unit gate) | 239.7 | 10 |
| vr | 41.6 | 5 |
| v1 | 33.3 | 8, plus 40 of n-well at the top level |
| d2 | 24.0 | none |
| sum | 22.5 | 5 |
| d3 | 17.2 | 3 |
| h | 15.2 | 2 |
| ia | 12.2 | 10 at the top level |
| ib | 7.2 | 10 at the top level |

ug spans the feeder and the whole array, and 205.7 fF of it is coupling to vdd, which only steadies the unit gate. vr runs the full length of the mirror row as its gate lane and along the Ib row, so it is long, but vr also carries its own 8 um by 4 um gate capacitor (xmcv). The loop and floor benches simulate input_stage as a schematic, so they carry these figures as wire loads on the core's nets, on top of the top level's own estimates.

## Checks and results

All whole-circuit runs below have the extracted core inside an otherwise schematic circuit. "Schematic core" means `--schematic`, where the core's subcircuits carry no wire loads.

| Check | Run | Result |
|---|---|---|
| DRC, the kit's KLayout deck | `signoff run signoff/core.toml --only drc,lvs,pex` | no violation |
| LVS, Magic and netgen | same run | 59 devices and 18 ports match |
| layout fault | `signoff run signoff/core.toml --only faults` | caught by LVS |
| half_unit_ratio | `signoff sim signoff/core.toml half_unit`, five corners, extracted core | see below |
| loop_phase_margin | `signoff sim signoff/gorse_trip.toml loop`, five corners, schematic with the extracted wire loads | 75.1 to 108.3 deg |
| floor_phase_margin | `signoff sim signoff/gorse_trip.toml floor`, five corners, same wire loads | 56.4 to 79.0 deg |
| delay | `signoff sim signoff/gorse_trip.toml delay` at typical, slow_hot and fast_hot | 163.9 ns at slow_hot, code -63, over the 150 ns limit |
| trip | the same at typical | range +22.5 and -32.5 mV, hysteresis 13.6 (code 0), 13.4 (-63) and 13.8 mV (+63), code-zero midpoint 0.1 mV |
| function, startup | the same at typical | no wrong decision |
| trim | `--corner typical --samples 16` | offset_trimmed at most 0.93 mV (sample 1), codes -9 to +7; hysteresis 11.2 to 18.8 mV, 7 of 16 samples above 16 mV |
| drift | `--corner typical --samples 4` | offset_over_temperature at most 1.19 mV (sample 1), codes -9 to +6 |

The half unit on the extracted core, as a share of one LSB:

| Corner | Code +0 | Code -0 |
|---|---|---|
| typical | 0.496 | 0.498 |
| slow_cold | 0.496 | 0.496 |
| slow_hot | 0.509 | 0.502 |
| fast_cold | 0.494 | 0.494 |
| fast_hot | 0.517 | 0.504 |

The mirror loop's phase margin (loop bench) at each code:

| Corner | Code 0 | Code -63 | Code +63 |
|---|---|---|---|
| typical | 76.0 deg | 75.4 deg | 77.7 deg |
| slow_cold | 75.1 deg | 75.1 deg | 77.4 deg |
| slow_hot | 75.1 deg | 75.1 deg | 77.3 deg |
| fast_cold | 77.0 deg | 76.2 deg | 78.9 deg |
| fast_hot | 86.6 deg | 108.3 deg | 78.2 deg |

At fast_hot, code -63, the bench reads a low-frequency return ratio of 8.3 dB and a crossover at 0.28 MHz against 7.5 to 11 MHz elsewhere, which is the decision path through the supply described in `input_stage-loop-full-scale-codes.md`, not the mirror loop's own margin. The floor bench's lowest margins are in the tripped-low state at code zero (56.4 deg at slow_hot, 58.1 deg at typical), where M4 is off and the mirror loop has only half of v1's conductance. With the former wire loads the floor bench read at least 59.7 degrees in every state (`input_stage-floor-first-cut.md`), so the extracted wiring takes about 3 degrees of that row's margin.

The rising delay at each code:

| Corner | Code 0 | Code -63 | Code +63 | Schematic core, codes 0, -63, +63 |
|---|---|---|---|---|
| typical | 89.2 ns | 114.7 ns | 83.3 ns | 85.6, 102.9, 80.9 ns |
| slow_hot | 123.2 ns | 163.9 ns | 116.5 ns | 118.7, 147.6, 110.4 ns |
| fast_hot | 106.9 ns | 135.7 ns | 102.0 ns | 103.4, 124.0, 96.7 ns |

`core-layout-delay-slow-hot.md` has the miss at slow_hot.

## Rule measurements

`make rules` runs `layout/rules.tcl` on the flat copy. It reads the layout's rects, takes the N+ area outside the n-wells and the contacted P+ substrate ties, and finds for each N+ cell of at most 1 um the nearest tie from its farthest corner. For the wide-metal rule it joins rects that share a whole edge, then checks every pair that faces across a gap where the wider one and the common run pass a row of the rule. On the drawn core it prints:

| Rule | Violations | Worst margin |
|---|---|---|
| LU.b (20 um) | 0 | 14.200 um: the farthest N+ lies 5.800 um from a tie, in the follower xmfi (5 um wide), the tallest device of the floor row |
| wide-metal spacing, Metal1 to Metal5 and TopMetal2 | 0 | none applies: the only lines wider than 0.39 um are the 0.4 um via pads of the supply stacks, whose runs are 0.4 um |

The core draws no metal wider than 0.3 um on Metal1 and no wide run on the other layers, so the wide-metal rule finds nothing to measure there. Its known-answer layouts in `tests/cases/rules_*.mag` (written by `tests/rule_cases.tcl`) cover both rules just inside and just outside every limit.
