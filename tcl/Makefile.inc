# Tcl part of Burrid: the fixed challenges, the budget calculation and the tcltest suite.
# Included from the top Makefile; paths are relative to the repository's top.
#
#   make challenges   regenerate tests/cases/challenges.txt (deterministic; the file is committed)
#   make budget       the reliability budget calculation (a calculation, not a simulation)
#   make test-tcl     every tests/*.test; fails when any test fails or a file does not run

TCLSH ?= tclsh

.PHONY: challenges budget test-tcl

challenges:
	$(TCLSH) tcl/challenges.tcl tests/cases/challenges.txt

budget: tests/cases/challenges.txt tests/cases/budget_inputs.txt
	$(TCLSH) tcl/budget.tcl tests/cases/budget_inputs.txt tests/cases/challenges.txt

test-tcl:
	$(TCLSH) tests/all.tcl
