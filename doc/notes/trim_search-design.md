# trim_search

trim_search is the successive-approximation logic that sets the comparator's trim code once at 27 C. During the search both inputs are held equal, so the comparator output `out` (the block's `cmp`) tells us which side of the input the trip lies on. We first take the sign with the DAC at zero, then try magnitude bits 5 down to 0 at whole LSBs, and at the end we switch on the DAC's half unit in the sign's direction. That leaves a residual of at most half an LSB.

The RTL is `rtl/trim_search.sv`. It runs in ngspice through d_cosim and Verilator, wrapped by `rtl/trim_search_cosim.sv`.

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | search clock, period at least 5 us (200 kHz) |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | a rising level, sampled on clk, begins a search |
| cmp | in | 1 | comparator `out`, high when inp is above the trip |
| load | in | 1 | restores `code_in` when no search is running |
| code_in | in | 7 | stored code {sign, magnitude[5:0]} |
| trim | out | 7 | trim[6] is the sign, trim[5:0] the magnitude |
| half | out | 1 | enables the DAC's half unit |
| hyst_en | out | 1 | hysteresis enable of the gain stage |
| done | out | 1 | search or load complete |

## Operation

After reset the code is zero, half and done are low and hyst_en is high. A start turns hysteresis and the half unit off and clears the code. The next clock only lets the comparator settle. On the clock after that, trim[6] takes cmp, because cmp high means the trip sits below the input and the DAC must raise it (sign 1). Bit 5 is set on the same edge. On each of the next six clocks the bit under trial is kept if cmp still equals trim[6] (the correction is still short) or cleared otherwise, and the next lower bit is set. The edge that decides bit 0 also raises half, hyst_en and done.

The search therefore takes 8 clocks from the edge that samples start to the edge that raises done, about 40 us at 200 kHz. With the bench's clock (rising edges at 2.5 us + n x 5 us, start high from 5 to 11 us) start is sampled at 7.5 us and done rises at 47.5 us.

For an offset of k LSB (the correction that would put the trip on the input) the search ends at:

| k | final code | applied correction |
|---|---|---|
| k > 0 | sign 1, magnitude ceil(k) - 1 | magnitude + 0.5 |
| k <= 0 | sign 0, magnitude floor(-k) | -(magnitude + 0.5) |

For example k = +1.45 gives +1 and a correction of +1.5, and k = -17.25 gives -17 and -17.5. An offset beyond the range leaves the magnitude at 63 and done high. Exactly zero ends at -0, half an LSB away.

A start held high runs one search only, because the block acts on the rising edge it samples. A new rising start after done runs a fresh search. A load (sampled on clk, ignored during a search) sets trim to code_in and raises half, hyst_en and done. This restores a code found at 27 C after a power cycle.

Note that cmp is sampled without a synchronizer. The code changes just after a clock edge and cmp has the rest of the period to settle, and a synchronizer would cost a clock on every bit.

## Building the d_cosim library

`make -C rtl` builds `build/rtl/trim_search_cosim.so` with ngspice's `vlnggen` script. `make -C rtl test` runs the Icarus testbench and `make -C rtl lint` runs Verilator's lint with `-Wall`.

The wrapper carries everything in two vectors, because vlnggen reorders separate ports. The input is `[11:0]` = {load, code_in[6:0], start, cmp, rst_n, clk} with clk at bit 0, and the output is `[9:0]` = {done, hyst_en, half, trim[6:0]} with trim[0] at bit 0. The d_cosim shim gives a vector's MSB to the first node in its bracket, so the instance lists nodes MSB first:

```
asearch [d_load d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_start d_cmp d_rst_n d_clk]
+ [d_done d_hyst_en d_half d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] trim_search_cosim
.model trim_search_cosim d_cosim simulation="build/rtl/trim_search_cosim.so"
```

The path in `simulation` is taken from the directory ngspice runs in. The bridges used with it, for a 1.2 V supply:

```
.model bridge_in adc_bridge in_low=0.48 in_high=0.72
.model bridge_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=10n t_fall=10n
```

The bridges' edges are given explicitly because XSPICE defaults to 1 ns. Code bits must still reach the DAC through `sg13g2_buf_1` cells, never straight from a bridge.

## Results

| Check | Command | Result |
|---|---|---|
| lint | `verilator --lint-only -Wall` on both files | no warnings |
| synthesis read | `yosys -p "read_slang rtl/trim_search.sv; synth -top trim_search"` | 0 errors, 0 warnings, 103 cells, 17 flops |
| logic testbench | `make -C rtl test` | 22 passed, 0 failed |
| d_cosim, offset -21.7 LSB | scratch deck, 60 us transient | code -21, correction -21.5 LSB, done at 47.5 us |
| d_cosim, offset +42.6 LSB | scratch deck, 60 us transient | code +42, correction +42.5 LSB, done at 47.5 us |
| d_cosim, load then search | scratch deck, 80 us transient | load gives +22.5 LSB, the following search gives -21.5 LSB |

The testbench's comparator is behavioural: cmp is high while the applied correction, in LSB, is below the case's offset. Its cases are offsets of ±0.25, ±0.75, ±1.45, ±3.75, ±17.25, +31.6, -40.1, +62.75, -63.25, 0, ±70, a held start, a reset followed by a load and a search after a load. Each search case checks the code, the clock count (8 or 9, counting the start edge), that hysteresis was off during the search, and a residual of at most half an LSB inside the range. Any x or z on an output after reset fails the run.

The d_cosim decks used a B-source comparator with a fixed offset, not transistors. They show the vector order and the bridges working, not the search against the real comparator.
