# ------------------------------------------------------------------------------
# Makefile  build, tests and the longer records
# ------------------------------------------------------------------------------

.PHONY: all test check answer arrays-deck arrays-drift-deck wake-deck trim-dac layout crossings hd-record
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
# list is printed either way, and before it the uniformity and bit-aliasing of the model bench's dies by
# corner on the 256 fixed challenges, beside the intra_hd and inter_hd rows.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: all test
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=$$?; done; \
	echo "---- model bench: the dies of each corner on the 256 fixed challenges ----"; \
	$(TCLSH) tcl/hd_record.tcl fixed build/signoff/burrid/spec/model || rc=1; \
	echo "---- signoff/pending: open items ----"; cat signoff/pending; exit $$rc

answer: $(ANALOG)
	signoff sim signoff/burrid.toml top --corner tt --samples 2 -j 2

crossings: all
	$(TCLSH) tcl/crossings.tcl 3

# The model's record on 4096 challenges over the die files that the model bench left in HD_RUNS (the runs of
# make check by default; signoff sim ... model leaves them under build/signoff/burrid.sim.model/spec/model).
HD_RUNS ?= build/signoff/burrid/spec/model
HD_JOBS ?= 8
hd-record:
	@mkdir -p build/hd_record
	$(TCLSH) tcl/hd_record.tcl challenges build/hd_record/challenges_4096.txt
	iverilog -g2012 -Wall -s model_answer -o build/hd_record/model_answer.vvp rtl/burrid_ctrl.sv \
	    model/burrid_model.sv tb/digital/model_answer.sv
	@ls $(HD_RUNS)/*/die.txt > /dev/null
	ls $(HD_RUNS)/*/die.txt | xargs -P $(HD_JOBS) -I{} sh -c 'd=$$(dirname {}); \
	    vvp -N build/hd_record/model_answer.vvp +die={} +chal=build/hd_record/challenges_4096.txt \
	    +out=$$d/answers_4096.txt > $$d/answers_4096.log 2>&1 || { cat $$d/answers_4096.log; exit 255; }'
	$(TCLSH) tcl/hd_record.tcl report $(HD_RUNS)
