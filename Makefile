# Burrid: build, tests and the longer records.
#   make all          everything CI builds from source: the controller's Icarus image and the generated decks
#   make test         the project's own tests (Tcl and the controller's bench); signoff is run by .ci/run
#   make answer       the main job: the macro answering challenges at typical (the top bench at tt)
#   make budget       the reliability budget calculation (tcl/budget.tcl)
#   make challenges   regenerate tests/cases/challenges.txt
#   make arrays-deck  regenerate tb/arrays.sp from the challenges

.PHONY: all test answer arrays-deck
all: rtl tb/arrays.sp

include rtl/Makefile.inc
include tcl/Makefile.inc

tb/arrays.sp: tcl/arrays_deck.tcl tests/cases/challenges.txt
	tclsh tcl/arrays_deck.tcl tests/cases/challenges.txt $@

arrays-deck: tb/arrays.sp

test: test-tcl test-rtl

answer: all
	signoff sim signoff/burrid.toml top --corner tt
