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

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | in | 2 uA reference current into the bias. The input sits at vcg, up to 0.84 V at slow_cold, so the source needs 0.24 V of compliance at 1.08 V |
| inp, inn | in | comparator inputs near 0.3 V; out rises when inp passes inn by the offset plus half the hysteresis |
| trim0 to trim5 | in | trim code magnitude, binary weighted |
| trim6 | in | trim sign: high raises the trip, low lowers it |
| half | in | half unit, added in the sign's direction |
| hyst_en | in | static hysteresis enable, low for the search |
| out | out | decision, drives one sg13g2 standard-cell input |

## Results

The figures come from the whole run of `signoff run signoff/gorse_trip.toml` inside the CI run of commit d3d92bc (`.ci/run` on a clean clone with an empty HOME, 2026-12-26, 53 min 57 s of wall time on eight cores). That run simulates the core (input stage and trim DAC) from its drawn and extracted layout, and the bias, gain stage and output buffer from their schematics. The loop and floor benches place the input stage and trim DAC on their own and so run them from the schematic, with the extracted wire loads. Mismatch rows give the worst of their samples. The rows that are not met are listed, with their figures and reasons, in `signoff/pending`.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| function_typical | 0 wrong decisions | 0 | typical | function | met |
| function | 0 wrong decisions | 0 | all five corners | function | met |
| startup | 0 wrong decisions | 0 | all five corners | startup | met |
| offset_trimmed | at most 1 mV | 0.679 mV | slow_cold, 27 C, 1.2 V, sample 2 of 16 | trim | met |
| offset_over_temperature | at most 3 mV | 1.971 mV | slow_cold, sample 7 of 16 (code -15), 125 C, 1.32 V | drift | met |
| trim_range_up | at least 16 mV | 18.73 mV | fast_cold | trip | met |
| trim_range_down | at least 16 mV | 26.54 mV | slow_cold | trip | met |
| hysteresis | 6 to 16 mV | 6.82 to 14.79 mV | fast_cold (code -63) to slow_hot (code +63) | trip | met |
| delay | at most 150 ns | 58.4 ns | slow_hot | delay | met |
| loop_phase_margin | at least 55 deg | 75.2 deg | slow_hot | loop | met |
| power | at most 48 uW | 37.9 uW | typical | power | met |
| hysteresis_mismatch (project row) | 6 to 16 mV | 9.51 to 11.55 mV | fast_hot sample 3 to slow_cold sample 5, 27 C, 1.2 V | trim | met |
| floor_phase_margin (project row) | at least 55 deg | 58.1 deg | slow_hot | floor | met |
| startup_bias (project row) | 0.9 to 1.1 uA | 0.998 to 1.009 uA | all five corners | startup | met |
| delay_stretch | at most 80 ns | 58.4 ns | slow_hot | delay | met (stretch) |
| offset_over_temperature_stretch | at most 1.5 mV | 1.971 mV | slow_cold, sample 7 | drift | missed (stretch), 3 of 48 samples over |

The drawn core has its own configuration, `signoff run signoff/core.toml` (the same CI run): zero DRC errors with the kit's deck, an LVS match, half_unit_ratio 0.493 to 0.524 over the five corners and both sign sides on the extracted core, and the planted layout fault caught by LVS. It ends SIGNOFF PASS. In the same run both planted circuit faults of signoff/gorse_trip.toml were caught: the steering fault on the function row and the slice fault on the hysteresis row.

The model, logic and flow rows are not measured yet, because those parts are not built. The trim and trip benches cap ngspice's time step at 5 ns, and the drift bench at 5 ns in its search and 3 ns at the extremes, because without the cap the Newton iteration of a large step runs away across the comparator's fold where a ramp reads a hysteresis-on trip, and the run stops (doc/notes/gain_stage-schmitt-timestep.md, design review R21). The benches are paced so that those transients are short: each finds its trips at 2 mV/us and reads them in 0.1 mV/us windows placed there (R22). The trim and drift benches run each pass in its own ngspice run on the sample's netlist, because inside one run the search model's hysteresis enable never reached its bridge after a reset (C11). The hysteresis-on midpoint sits up to 0.66 mV from the hysteresis-off trip (slow_cold, sample 2), against a budget of 0.3 mV that three slice changes showed out of reach with this latch (C3). Some benches still take an operating point from ngspice's transient fallback (doc/notes/operating-point-fallbacks.md). The sign-off run costs 354 CPU-minutes, against a budget of 190 (doc/notes/signoff-cost.md). `make crossings` met every row it reads at the four crossings of the specification's ranges (doc/notes/crossings.md).

## Set-up and use

The project needs the tools of the `chip` machine on the PATH: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Tcl 8.6, and the IHP SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command installed on that machine, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.

Two commands do all the set-up and checking on a fresh machine:

```
make function     # builds the trim search and the drawn core, and runs the function bench at typical
make test         # measurement, rule and trim search tests; ends "N passed, N failed"
```

`.ci/run` does everything CI does: it builds, runs `signoff run` whole on each configuration in `signoff/`, measures the project's layout rules, prints `signoff/pending` and runs the tests. Other targets:

| Target | Does |
|---|---|
| `make layout` | draws the core in Magic (build/layout/core.gds) |
| `make rules` | measures LU.b and the wide-metal spacing rule on the drawn core |
| `make layout-picture` | doc/core-layout.png |
| `make signoff` | `signoff run` on each configuration |
| `make gmid` | doc/notes/gmid.md, gm/ID and VSG of the input and mirror devices |
| `make optable` | doc/notes/operating-points.md, balance currents, margins and trim step over process and temperature |
| `make offset-budget` | doc/notes/offset-budget.md, each device's share of the untrimmed offset |
| `make crossings` | doc/notes/crossings.md, the shortest benches at the crossings of the specification's ranges |

## Blocks

| Block | File | Function |
|---|---|---|
| bias | circuits/bias.sp | reference stack (Mcg units over the reference diode) on the 2 uA reference, gate lines vbn, vbp and vcg |
| input_stage | circuits/input_stage.sp | asymmetric pair on the folded low-voltage mirror, with a series limiter on M2 and a current-comparing floor on vr |
| trim_dac | circuits/trim_dac.sp | 6 bits plus sign and a half unit of PMOS source fingers (1/51 uA each), steered to ia or v1, never switched off |
| core | circuits/core.sp, layout/core.tcl | input_stage plus trim_dac; the drawn and extracted cell |
| gain_stage | circuits/gain_stage.sp | ratioed loads on one gate line that switches join to the winning node, hysteresis slices enabled by the decision, output stage |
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

The design review tables are in `doc/design_review.rst`. The analyses behind the sizes are in `doc/notes/` (gain_stage-latch.md, trim_dac-tracking.md, input_stage-floor-first-cut.md, core-layout.md among them), and each design failure met so far has a note there too, with its cause and fix. doc/core-layout.png shows the drawn core (`make layout-picture`).
