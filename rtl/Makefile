# trim_search: d_cosim library and logic testbench

RTL_DIR   := $(abspath .)
BUILD_DIR := $(abspath ../build/rtl)
LIBRARY   := $(BUILD_DIR)/trim_search_cosim.so
SOURCES   := $(RTL_DIR)/trim_search.sv $(RTL_DIR)/trim_search_cosim.sv
TEST_DIR  := $(BUILD_DIR)/test

MAKEFLAGS += --no-print-directory

NGSPICE  ?= ngspice
IVERILOG ?= iverilog
VVP      ?= vvp

# Keep the build independent of the caller's compiler flags
unexport CFLAGS CXXFLAGS CPPFLAGS LDFLAGS OBJCACHE

.PHONY: all lint test clean

all: $(LIBRARY)

# vlnggen names its output after the first argument ending in ".v" and ignores
# ".sv", so the wrapper is handed over through a ".v" link. Verilator still
# parses it as SystemVerilog. vlnggen exits 0 on a failed build, hence the
# final test.
$(LIBRARY): $(SOURCES) Makefile
	rm -rf $@ $(BUILD_DIR)/trim_search_cosim_obj_dir $(BUILD_DIR)/trim_search_cosim.v
	mkdir -p $(BUILD_DIR)
	ln -s $(RTL_DIR)/trim_search_cosim.sv $(BUILD_DIR)/trim_search_cosim.v
	cd $(BUILD_DIR) && $(NGSPICE) -n vlnggen -- -Wall --top-module trim_search_cosim \
		$(RTL_DIR)/trim_search.sv trim_search_cosim.v < /dev/null
	test -f $@

lint:
	verilator --lint-only -Wall --top-module trim_search_cosim $(SOURCES)

test: $(TEST_DIR)/tb_trim_search.vvp
	$(VVP) -n $<

$(TEST_DIR)/tb_trim_search.vvp: tb_trim_search.sv trim_search.sv
	mkdir -p $(TEST_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $^

clean:
	rm -rf $(BUILD_DIR)
