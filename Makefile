# ------------------------------------------------------------------------------
# Makefile  build, tests and the longer records
# ------------------------------------------------------------------------------

.PHONY: all test check answer arrays-deck arrays-drift-deck wake-deck trim-dac layout crossings
ANALOG := rtl tb/arrays.sp tb/arrays_drift.sp tb/wake.sp spice/trim_dac.sp layout
all: $(ANALOG) flow

include rtl/Makefile.inc
include tcl/Makefile.inc
include flow/Makefile.inc

tb/arrays.sp: tcl/arrays_deck.tcl tcl/challenges.tcl tests/cases/challenges.txt
	$(TCLSH) tcl/arrays_deck.tcl tests/cases/challenges.txt $@

tb/arrays_drift.sp: tcl/arrays_drift_deck.tcl tcl/challenges.tcl tests/cases/challenges.txt
	$(TCLSH) tcl/arrays_drift_deck.tcl tests/cases/challenges.txt $@

tb/wake.sp: tcl/wake_deck.tcl tcl/challenges.tcl tests/cases/challenges.txt
	$(TCLSH) tcl/wake_deck.tcl tests/cases/challenges.txt $@

spice/trim_dac.sp: tcl/trim_dac_gen.tcl
	$(TCLSH) tcl/trim_dac_gen.tcl

arrays-deck: tb/arrays.sp
arrays-drift-deck: tb/arrays_drift.sp
wake-deck: tb/wake.sp
trim-dac: spice/trim_dac.sp

test: test-tcl test-rtl test-logic

# The script is quick, so the layout is always redrawn; old GDS go first so that a failed run leaves none.
MAGIC       ?= magic
MAGIC_RC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS  := $(patsubst %,build/layout/%.gds,tail preamp trim_pair latch)
layout:
	rm -f $(LAYOUT_GDS)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl </dev/null
	$(PYTHON_EXE) layout/rhigh_layers.py build/layout/preamp.gds
	@for f in $(LAYOUT_GDS); do test -s $$f || { echo "layout: $$f was not written"; exit 1; }; done

# signoff exits 1 on SIGNOFF FAIL (and 2 on a configuration it can't read): make stops there. The pending
# list is printed either way.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: all test
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=$$?; done; \
	echo "---- signoff/pending: open items ----"; cat signoff/pending; exit $$rc

answer: $(ANALOG)
	signoff sim signoff/burrid.toml top --corner tt --samples 2 -j 2

crossings: all
	$(TCLSH) tcl/crossings.tcl 3
