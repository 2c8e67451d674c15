# Tcl part of Burrid: the fixed challenges and the tcltest suite.
# Included from the top Makefile; paths are relative to the repository's top.
#
#   make challenges   regenerate tests/cases/challenges.txt (deterministic; the file is committed)
#   make test-tcl     every tests/*.test; fails when any test fails or a file does not run

TCLSH ?= tclsh

.PHONY: challenges test-tcl

challenges:
	$(TCLSH) tcl/challenges.tcl tests/cases/challenges.txt

test-tcl:
	$(TCLSH) tests/all.tcl
