# Trim DAC and bias: tracking the pair

The trim step in volts is It / gm4. Almost every offset term stays fixed in volts over temperature, so a code set at 27 C holds only if the step follows nothing but 1/(gm/ID of M4). With It / gm4 = (It / I4) / (gm/ID), that means It / I4 must not move. At balance I4 = I3, so the DAC unit has to be a fixed fraction of I3 at every process and temperature. We get that by building every current of the bias, the fold and the DAC from whole units of the same few devices, each copy at the drain voltage of the device it copies.

## Units

The 2 uA bench reference flows into two NMOS fingers of 1 um by 4 um (xmref), so one reference unit is 1 uA. Every vbn device is made of the same fingers.

| Line or branch | Devices | Current |
|---|---|---|
| vbn reference | xmref, 2 NMOS units | 2 uA |
| vbp diode | xmsp (1 NMOS unit, cascoded by xmcp) into xmdp (4 PMOS units of 1 um by 4 um) | 1 uA, 0.25 uA a PMOS unit |
| vcg replica | the reference current through xmcr (4 units of Mcg) above xmref | 2 uA, shared with the vbn reference |
| I5 | M5, 4 NMOS units | 4 uA |
| Ib, Mcg | xmb, 6 vbp units; Mcg, 3 NMOS units of 1 um by 1 um | 1.5 uA |
| I3 = I5 - Ib | | 2.5 uA |
| DAC feeder | xmuf (1 NMOS unit, cascoded by xmuc) into xmud (51 PMOS fingers of 1 um by 4 um) | 1 uA |
| DAC unit | one source finger at the gate of xmud | 1/51 uA |
| Full scale with the half unit | 63.5 fingers | 1.245 uA, 0.498 of I3 |

I3 is still a difference, because the fold forces I3 = I5 - Icg and Icg = Ib. Ib is kept to 1.5 uA against I5 = 4 uA, so an error in I5 reaches I3 multiplied by 1.6 and an error in Ib by 0.6 (the first circuit had 2.0 and 1.0). Ib cannot go much lower, because Mcg carries it and Mcg's transconductance sets the pole at d3 in the mirror loop.

## Matched drain voltages

A copy only keeps its ratio if it works at its reference's drain voltage or is deep in saturation with a small output conductance. Single-device operating points of the kit's models (run by hand during the design, not kept) gave these sensitivities:

| Device | Current | Change from VDS = 0.35 V to 0.85 V |
|---|---|---|
| NMOS 1 um by 4 um | 1 uA | +9.6% (125 C) to +13.4% (-40 C) |
| NMOS 1 um by 4 um | 20 nA | +1.0% to +1.5% |
| NMOS 1 um by 1 um | 0.5 uA | +29% to +39% |
| PMOS 1 um by 4 um | 0.5 uA and 0.15 uA | +1.3% to +1.9% |

The reference units therefore need their drains held at vbn, the reference diode's own voltage. The reference current runs through four Mcg units at Mcg's density and then the reference diode, so vcg = vbn + VGS(Mcg) and d3 = vcg - VGS(Mcg) sits near vbn. M5 then copies xmref at nearly its own drain voltage (d3 within 22 mV of vbn at every point of the operating-point table). An earlier replica was fed from vbp while vbp's feeder was cascoded from vcg, which gave the bias a state without current (bias-dead-state note). The two other vbn copies whose drains would swing, the vbp feeder and the DAC feeder, get a cascode of two Mcg units from vcg, which holds their drains near vbn as well. The PMOS copies (Ib and the DAC sources) are left without cascodes, because a 4 um PMOS moves less than 2% over half a volt.

Mcg stays at 1 um. A 2 um version was tried and cost 6 degrees of the mirror loop's margin at code zero (loop bench at typical, schematic) through its larger capacitance at d3.

## The DAC

The unit is a PMOS source, not an NMOS sink. In the first circuit the unit came from a weak-inversion NMOS diode, and at ff and 125 C an NMOS finger of 1 um by 4 um at 20 nA sits at a VGS of about 0.05 V, below its own saturation voltage. Its saturated copies then carried 25% (tt, 27 C) to 77% (ff, 125 C) more than the diode in the same single-device runs, which is the likely cause of the first circuit's unit rising 16% hot (not isolated on that circuit). A PMOS diode at the same current sits at 0.2 V (ff, 125 C) to 0.42 V (ss, -40 C), and its copies at 0.3 V and 0.8 V of source-drain voltage stay within 0.6% and 1.6% of it.

Each bit is 2^k source fingers whose current is steered, never switched off: a PMOS switch with its gate at ground passes it to the sum node, and another dumps it to ground. The off switch of each pair has its gate at vdd and both ends below 1 V. The sum goes to ia (trim6 high, raising the trip to I4 = I3 + It) or to v1 (trim6 low, lowering it to I4 = I3 - It) through transmission gates, because ia sits too low for a PMOS switch at slow_cold and v1 too high for an NMOS one. Sourcing into v1 leaves M1 and M2 at I3 + I4 - It at the lowest code, so the mirror carries less current there than the first circuit's sink on ia did.

The half unit is two source fingers in series at the same gate. For a uniform channel with one bulk this is exactly a device of twice the length at the same gate voltage, so it carries half a unit in weak inversion too.

Full scale is 63.5 units, 0.487 to 0.502 of I4 at code zero over the operating-point table. At code -63 the latch keeps I3 - It = 1.25 uA (tt, -40 C) to 1.31 uA (ff, 125 C), half of the balance current. The range on the raising side compresses as ln(1 + It / I4) / (gm/ID). With gm/ID of M4 at 23.2 /V at -40 C this would be 17.5 mV in weak inversion, and the trip bench reads 19.0 to 19.3 mV at the cold corners because gm/ID falls as M4's current rises to 3.75 uA.

## Leakage at 125 C

At fast_hot, code zero, with every bit dumped, the sum node passes 0.14 nA into v1, 0.007 of a unit (operating point at the hysteresis-off trip, schematic). The first switch sizes let 0.5 nA through, and the sign then moved the trip by a tenth of an LSB (trim_dac-sign-leakage.md). The sources' own drain junctions add current to whatever output they are steered to, 4.3 nA at code +63 with the half unit (same corner and run), which is a gain error of 0.34% of the code rather than an offset. A sample held at code 15 sees 0.05 of a unit from it.

## Results

The operating-point table (`make optable`, schematic, in doc/notes/operating-points.md) gives the step's ratio to 27 C within 0.7% of the ratio of 1/(gm/ID of M4) at -40 and 125 C for tt, ss and ff except at ff and 125 C, where the step rises 2.0% less than 1/(gm/ID), against the first circuit's 1.65 / 1.25. The same table gives I3 from 2.502 to 2.578 uA, a unit of 19.68 to 20.07 nA and a half unit of 0.493 to 0.501 of the unit.

| Margin (VDS - VDSAT) | Lowest | Where |
|---|---|---|
| M5 | 89 mV | ff, 125 C, 1.32 V |
| Ib | 80 mV | ff, 125 C, 1.32 V |
| Mcg | 88 mV | ss, -40 C, 1.08 V |

The drift bench, which trims each mismatch sample at 27 C and 1.2 V and reads it at the four supply and temperature extremes, gave a worst offset of 1.54 mV at typical, 1.40 mV at slow_cold and 1.24 mV at fast_hot over 16 samples each with the first gain stage (schematic), against 5.24 mV at typical in the first circuit. With the present gain stage and the extracted core the worst is 1.97 mV (slow_cold, sample 7, code -15; whole sign-off run at commit 1bcc042). For the largest codes the drift is then 0.30 to 0.32 of the correction, and the DAC's own tracking is not the cause: without mismatch at tt the shift of codes -15 and +15 at -40 and 125 C is 0.832 and 1.256, and 0.837 and 1.251, of its 27 C value, against 0.833 and 1.249 for 1/(gm/ID of M4) (scratch deck, schematic). The gain stage's loads carry a larger share of the untrimmed offset than planned, and their input-referred share does not follow the step. The trim bench at typical finds codes from -8 to +10 on the same samples.

d3 sits at 0.318 V (ff), 0.348 V (tt) and 0.379 V (ss) at 125 C, a little above the 0.25 to 0.3 V first aimed at, because it follows vbn. Mcg's margin at slow_cold is what limits it from above, and that margin is 88 mV.
