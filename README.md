# gorse-trip

gorse-trip is a trimmed continuous-time threshold comparator for the overcurrent and fault channels of a motor-control chip. It is built on IHP SG13G2 `sg13_lv` devices and runs from 1.08 to 1.32 V over -40 to 125 C, with both inputs near 0.3 V. A successive-approximation search, run once at 27 C, trims the trip point (the midpoint of the rising and falling trips with hysteresis on) towards zero offset. The stored code can be loaded back at power-up.

The input stage is the asymmetric PMOS pair on a folded low-voltage current mirror. The follower M3 holds the common source v1 one VSG above inp, so its partner M4 sees the whole differential input. The mirror's output ia is the sum of both pair currents, and a ratioed latch load compares it with twice the partner current ib.

```
             vdd
  ibias ──► bias ──vbn, vbp, vcg─────────────────┬──────────┐
                                                 │          │
  inp ──┐   ┌──────────── core ──────────────────┴──┐       │
        ├──►│ input_stage: folded LV mirror         │ ia,ib │
  inn ──┘   │   + asymmetric PMOS pair              ├──────►│ gain_stage ──► outbuf ──► out
            │ trim_dac: 6 bits + sign ──► v1 / ia   │       │  (hyst_en)    (drives an sg13g2 input)
            └───────────────▲───────────────────────┘       │
                  trim[6:0], half                    hyst_en┘
            trim_search (SystemVerilog: clk, rst_n, start, cmp = out, load, code_in; done)
```

## Results

All figures come from one whole run of `signoff run signoff/gorse_trip.toml` on 2026-12-25 at commit 7566390, simulated from the schematic (no layout is drawn yet). The bench column names the bench inside that run. Mismatch rows give the worst of their samples.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| function_typical | 0 wrong decisions | 0 | typical | function | met |
| function | 0 wrong decisions | 0 | all five corners | function | met |
| startup | 0 wrong decisions | 0 | all five corners | startup | met |
| offset_trimmed | at most 1 mV | 1.21 mV | fast_hot, 27 C, 1.2 V, sample 15 of 16 | trim | missed (2 of 48) |
| offset_over_temperature | at most 3 mV | 5.24 mV | typical, sample 15 of 16 | drift | missed (4 of 16) |
| trim_range_up | at least 16 mV | 23.8 mV | slow_cold | trip | met |
| trim_range_down | at least 16 mV | 28.3 mV | slow_cold | trip | met |
| hysteresis | 6 to 16 mV | 6.0 to 16.2 mV | fast_hot to fast_cold | trip | missed at fast_cold |
| delay | at most 150 ns | 124.0 ns | slow_hot | delay | met |
| loop_phase_margin | at least 55 deg | 68.3 deg | slow_hot | loop | met |
| power | at most 48 uW | 43.8 uW | typical | power | met |
| hysteresis_mismatch (project row) | 6 to 16 mV | 10.3 to 19.6 mV | fast_hot, 27 C, 1.2 V, sample 8 | trim | missed (14 of 48) |
| delay_stretch | at most 80 ns | 124.0 ns | slow_hot | delay | missed (stretch) |
| offset_over_temperature_stretch | at most 1.5 mV | 5.24 mV | typical, sample 15 | drift | missed (stretch) |

The model, logic and flow rows are not measured yet, because those parts are not built.

The rows that are not met are listed, with their figures and reasons, in `signoff/pending`.

## Set-up and use

The project needs the tools of the `chip` machine on the PATH: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Tcl 8.6, and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command installed on that machine, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

Two commands do all the set-up and checking on a fresh machine:

```
make function     # builds the trim search and runs the function bench at typical
make test         # measurement and trim search tests; ends "N passed, N failed"
```

`make signoff` runs `signoff run` whole on each configuration in `signoff/`, and `.ci/run` does everything CI does. `make gmid` regenerates the gm/ID note in `doc/notes/`.

## Blocks

| Block | File | Function |
|---|---|---|
| bias | circuits/bias.sp | NMOS diode on the 2 uA reference, gate lines vbn, vbp and vcg |
| input_stage | circuits/input_stage.sp | asymmetric pair on the folded low-voltage mirror, with a series limiter on M2 and a regulated floor on vr |
| trim_dac | circuits/trim_dac.sp | 6 bits plus sign and a half unit, binary sinks that are steered, never switched off |
| core | circuits/core.sp | input_stage plus trim_dac, joining vrd and vrg |
| gain_stage | circuits/gain_stage.sp | 2:1 diode loads with cross-coupled parts, a slice that hyst_en moves between cross and diode connection, output stage |
| outbuf | circuits/outbuf.sp | inverter into an `sg13g2_buf_1` input |
| gorse_trip | circuits/gorse_trip.sp | top level, with the n-well estimate on v1 |
| trim_search | rtl/trim_search.sv | successive-approximation search, run in ngspice through d_cosim and Verilator |

## Trim search ports

| Port | Direction | Function |
|---|---|---|
| clk | in | search clock, 5 us period |
| rst_n | in | asynchronous reset, active low |
| start | in | a rising edge starts a search |
| cmp | in | comparator output |
| load | in | restores code_in with hysteresis on and done high, outside a search |
| code_in[6:0] | in | stored code (bit 6 is the sign) |
| trim[6:0] | out | DAC code |
| half | out | half unit, off during the trials and on with the final code |
| hyst_en | out | low during a search |
| done | out | high once a code is set |

## Documents

The design review table is in `doc/design_review.rst`. Each design failure met so far has a note in `doc/notes/`, with its cause and fix.
