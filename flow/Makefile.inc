# ------------------------------------------------------------------------------
# Makefile.inc  the controller through the stock flow (make flow)
# ------------------------------------------------------------------------------
# Included from the top Makefile; paths are relative to the repository's top.
#
#   make flow   rtl/burrid_ctrl.sv through $(FLOW_HOME) for ihp-sg13g2, up to the
#               final report (the flow's lvs is not run), then flow/report.tcl
#               writes build/flow/flow.rpt for the flow bench

FLOW_HOME    ?= /opt/orfs/flow
FLOW_CORES   ?= 2
FLOW_WORK    := build/flow
FLOW_LOGS    := $(FLOW_WORK)/logs/ihp-sg13g2/burrid_ctrl/base
FLOW_REPORT  := $(FLOW_WORK)/flow.rpt
FLOW_SOURCES := rtl/burrid_ctrl.sv flow/Makefile.inc $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)
OPENROAD     ?= openroad

.PHONY: flow

flow: $(FLOW_REPORT)

# The whole work folder goes first, so that a failed run leaves no report. MAKEFLAGS is
# cleared because the flow's own make must not inherit this one's jobs or variables.
$(FLOW_REPORT): $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	@echo "flow: ORFS for ihp-sg13g2 in $(FLOW_WORK) (log $(FLOW_WORK)/flow.log)"
	@start=$$(date +%s); \
	MAKEFLAGS= $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) \
	    WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES) \
	    $(abspath $(FLOW_LOGS))/6_report.log > $(FLOW_WORK)/flow.log 2>&1 || \
	    { tail -n 40 $(FLOW_WORK)/flow.log; echo "flow: the flow failed"; exit 1; }; \
	echo "flow: ORFS took $$(( $$(date +%s) - start )) s"
	FLOW_HOME=$(FLOW_HOME) $(OPENROAD) -no_init -exit flow/report.tcl > $(FLOW_WORK)/report.log 2>&1 || \
	    { cat $(FLOW_WORK)/report.log; echo "flow: flow/report.tcl failed"; rm -f $(FLOW_REPORT); exit 1; }
	@test -s $(FLOW_REPORT) || { echo "flow: $(FLOW_REPORT) was not written"; exit 1; }
	@cat $(FLOW_REPORT)
