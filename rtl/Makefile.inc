# ------------------------------------------------------------------------------
# rtl/Makefile.inc  controller images for Icarus
# ------------------------------------------------------------------------------
# make rtl: build/rtl/burrid_replay.vvp, the top bench's controller
# make test-rtl: runs tb/digital/ctrl_tb.sv, which must end "<N> passed, 0 failed"
# make test-logic: runs tb/digital/logic_tb.sv on the model, which must end "failures = 0"

RTL_BUILD    ?= build/rtl
RTL_IVERILOG ?= iverilog
RTL_VVP      ?= vvp
RTL_IVFLAGS  := -g2012 -Wall

RTL_CTRL_SRC := rtl/burrid_ctrl.sv
RTL_DIG_SRC  := $(RTL_CTRL_SRC) tb/digital/burrid_digital.sv
RTL_TB_SRC   := $(RTL_CTRL_SRC) tb/digital/ctrl_tb.sv
RTL_RPL_SRC  := $(RTL_DIG_SRC) tb/digital/burrid_replay.sv
RTL_LOG_SRC  := $(RTL_CTRL_SRC) model/burrid_model.sv tb/digital/logic_tb.sv
RTL_LOG_DIE  := tests/cases/logic_die.txt
RTL_LOG_CHAL := tests/cases/challenges.txt

.PHONY: rtl test-rtl test-logic

rtl: $(RTL_BUILD)/burrid_replay.vvp

$(RTL_BUILD)/burrid_replay.vvp: $(RTL_RPL_SRC)
	@mkdir -p $(@D)
	$(RTL_IVERILOG) $(RTL_IVFLAGS) -s burrid_replay -o $@ $(RTL_RPL_SRC)

$(RTL_BUILD)/ctrl_tb.vvp: $(RTL_TB_SRC)
	@mkdir -p $(@D)
	$(RTL_IVERILOG) $(RTL_IVFLAGS) -s ctrl_tb -o $@ $(RTL_TB_SRC)

# vvp -N: the bench's $stop on a failure becomes exit code 1. A crash, a missing tool or a
# missing last line fails the rule too.
test-rtl: rtl $(RTL_BUILD)/ctrl_tb.vvp
	cd $(RTL_BUILD) && rm -f ctrl_tb.log && \
	{ $(RTL_VVP) -N ctrl_tb.vvp > ctrl_tb.log 2>&1; rc=$$?; cat ctrl_tb.log; \
	  test $$rc -eq 0 && tail -n 1 ctrl_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$'; }

$(RTL_BUILD)/logic_tb.vvp: $(RTL_LOG_SRC)
	@mkdir -p $(@D)
	$(RTL_IVERILOG) $(RTL_IVFLAGS) -s logic_tb -o $@ $(RTL_LOG_SRC)

# The bench ends with $finish even when checks fail, so the rule reads its last two lines.
test-logic: $(RTL_BUILD)/logic_tb.vvp $(RTL_LOG_DIE) $(RTL_LOG_CHAL)
	cd $(RTL_BUILD) && rm -f logic_tb.log && \
	{ $(RTL_VVP) -N logic_tb.vvp +die=$(CURDIR)/$(RTL_LOG_DIE) +chal=$(CURDIR)/$(RTL_LOG_CHAL) > logic_tb.log 2>&1; \
	  rc=$$?; cat logic_tb.log; test $$rc -eq 0 && \
	  tail -n 2 logic_tb.log | head -n 1 | grep -Eq '^checks = [0-9]+$$' && \
	  tail -n 1 logic_tb.log | grep -Eq '^failures = 0$$'; }
