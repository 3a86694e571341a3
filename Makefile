# gorse-trip build, tests and sign-off

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
CORNERS := typical slow_cold slow_hot fast_cold fast_hot

.PHONY: all rtl test signoff function gmid optable offset-budget crossings clean

all: rtl

rtl:
	$(MAKE) -C rtl

# Project tests: the measurement code and the trim search bench
test: rtl
	tclsh tests/run.tcl

# Every configuration in signoff/, whole
signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Main job: the whole comparator with its search at typical
function: all
	signoff sim signoff/gorse_trip.toml function --corner typical

# gm/ID and VSG of the input and mirror devices at the five corners
gmid:
	tclsh benches/gmid/sweep.tcl build/gmid doc/notes/gmid.md

# Balance currents, margins and trim step at three processes and temperatures
optable:
	tclsh benches/optable/optable.tcl build/optable doc/notes/operating-points.md

# Each device's share of the untrimmed offset at tt, 27 C and 125 C
offset-budget: all
	tclsh benches/offset_budget/budget.tcl build/offset_budget doc/notes/offset-budget.md

# Shortest benches at the crossings of supply, temperature and process, outside CI
crossings: all
	tclsh benches/crossings/run.tcl build/crossings doc/notes/crossings.md

clean:
	$(MAKE) -C rtl clean
	rm -rf build
