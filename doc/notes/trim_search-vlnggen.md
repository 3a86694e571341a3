# trim_search: vlnggen and the .sv wrapper

## Problem
`vlnggen` names the library and its object folder after the first argument ending in `.v`. It skips `.sv` files, so a build from `trim_search_cosim.sv` alone would have produced a library named `.so` in `_obj_dir`. The script also exits 0 when Verilator fails: a source with a syntax error ended with "ngspice-45 done" and status 0.

## Fix
The Makefile links the wrapper into `build/rtl/` as `trim_search_cosim.v` and passes that link. Verilator parses it as SystemVerilog anyway. The old library is removed before each build and the recipe ends with `test -f` on the library, so a failed build stops make.
