# rtl/Makefile.inc: the controller, its Icarus bench and the digital side of the co-simulation.
# Included by the top Makefile (`include rtl/Makefile.inc`); paths are relative to the repository
# root. Until the top Makefile exists: make -f rtl/Makefile.inc rtl | test-rtl
#
#   make rtl        build/rtl/burrid_digital.vvp, the Icarus image that ngspice's d_cosim runs
#                   (top module burrid_digital; its name is lowercase because ngspice lowers
#                   the case of sim_args)
#   make test-rtl   builds the above and runs tb/digital/ctrl_tb.sv; fails unless vvp exits 0
#                   and the bench's last line reads "<N> passed, 0 failed"

RTL_BUILD    ?= build/rtl
RTL_IVERILOG ?= iverilog
RTL_VVP      ?= vvp
RTL_IVFLAGS  := -g2012 -Wall

RTL_CTRL_SRC := rtl/burrid_ctrl.sv
RTL_DIG_SRC  := $(RTL_CTRL_SRC) tb/digital/burrid_digital.sv
RTL_TB_SRC   := $(RTL_CTRL_SRC) tb/digital/ctrl_tb.sv

.PHONY: rtl test-rtl

rtl: $(RTL_BUILD)/burrid_digital.vvp

$(RTL_BUILD)/burrid_digital.vvp: $(RTL_DIG_SRC)
	@mkdir -p $(@D)
	$(RTL_IVERILOG) $(RTL_IVFLAGS) -s burrid_digital -o $@ $(RTL_DIG_SRC)

$(RTL_BUILD)/ctrl_tb.vvp: $(RTL_TB_SRC)
	@mkdir -p $(@D)
	$(RTL_IVERILOG) $(RTL_IVFLAGS) -s ctrl_tb -o $@ $(RTL_TB_SRC)

# vvp -N: the bench's $stop on a failure becomes exit code 1. A crash, a missing tool or a
# missing last line fails the rule too.
test-rtl: rtl $(RTL_BUILD)/ctrl_tb.vvp
	cd $(RTL_BUILD) && rm -f ctrl_tb.log && \
	{ $(RTL_VVP) -N ctrl_tb.vvp > ctrl_tb.log 2>&1; rc=$$?; cat ctrl_tb.log; \
	  test $$rc -eq 0 && tail -n 1 ctrl_tb.log | grep -Eq '^[0-9]+ passed, 0 failed$$'; }
