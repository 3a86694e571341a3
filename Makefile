# gorse-trip build, tests and sign-off

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))
CORNERS := typical slow_cold slow_hot fast_cold fast_hot

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all rtl layout layout-picture rules test signoff function gmid optable offset-budget crossings clean

all: rtl layout

rtl:
	$(MAKE) -C rtl

# Drawn core: build/layout/core.gds, and a flat copy for the rule measurements.
# The old files go first, so that a failed run leaves nothing behind.
layout:
	rm -f build/layout/core.gds build/layout/core_flat.mag
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1 \
		|| { tail -n 20 build/layout/core.log; exit 1; }
	test -s build/layout/core.gds && test -s build/layout/core_flat.mag
	grep '^core:' build/layout/core.log

# Picture of the drawn core for the docs
layout-picture: layout
	tclsh layout/picture.tcl build/layout/core.gds doc/core-layout.png

# The project's own measurement of LU.b and the wide-metal spacing rule
rules: layout
	tclsh layout/rules.tcl build/layout/core_flat.mag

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
