# Controller flow and reset test

The controller (`rtl/burrid_ctrl.sv`) is taken through the stock OpenROAD-flow-scripts flow of the
kit's platform ihp-sg13g2 by `make flow`, and its outputs are checked for unknown values around reset
in Icarus. Two command benches with no corner read the results: `flow` prints the routed block's
worst slack and its violations, and `logic` prints the reset test's count.

## 1 Flow

`make flow` (`flow/Makefile.inc`) empties `build/flow/`, runs the flow's own Makefile in
`$FLOW_HOME` with `DESIGN_CONFIG=flow/config.mk` and `WORK_HOME=build/flow` up to the final report
(`6_report.log`), and then runs `flow/report.tcl` in OpenROAD. The flow's `lvs` target fails as
installed, so it is not run, and the final GDS is not written. `make all` builds the flow, so CI
runs it ahead of `signoff run`. Signoff builds nothing and the bench only reads `build/flow/flow.rpt`.
The settings that differ from the platform's defaults are listed in the table below.

| setting | value | reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | SystemVerilog source, read with yosys's built-in `read_slang` |
| `CORNERS` | slow fast | repair at both corners (Liberty slow 1.08 V 125 C, fast 1.32 V -40 C) |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold repair with some margin at both corners |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40 %, 0.65 | die of 241 um by 241 um |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | Liberty's fanout limit of 8 holds on the clock too |
| `MAKE_TRACKS` (`flow/tracks.tcl`) | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | tracks on the cells' pin grid |
| `FASTROUTE_TCL` (`flow/fastroute.tcl`) | layer adjustment 0.3 | fewer detailed-route repairs |
| `PRE_IO_PLACEMENT_TCL` (`flow/pins.tcl`) | CLK on the top edge | see section 5 |
| `FILL_CELLS` | fill_1, fill_2 | no decap cells |
| `NUM_CORES` | 2 | the machine is shared |

## 2 Constraints

The constraints (`flow/constraint.sdc`) are read by the flow and again by `flow/report.tcl`. They are
listed in the table below.

| item | value |
|---|---|
| clock CLK | 100 ns (10 MHz), propagated after the tree is built |
| clock uncertainty | 0.20 ns setup, 0.05 ns hold |
| derate | 0.95 early, 1.05 late, on cell and net delays |
| input delay, every input but CLK | 20 ns max, 0 ns min |
| output delay, every output | 20 ns max, 0 ns min |
| driver of every input | sg13g2_buf_4 |
| load on every output | 10 fF |

RST_N and SLEEP assert asynchronously. Their release is timed as recovery and removal at the
synchronisers' clears, from the same input budget.

## 3 Results

`flow/report.tcl` loads the final database and the flow's extracted parasitics, defines the corners
slow and fast with their Liberty, reads the constraints and writes the worst slack of each path group
at each corner, the detailed router's remaining DRC markers and the antenna check's violating nets.
The bench (`tcl/flow_bench.tcl`, reader `tcl/flow_report.tcl`) takes the worst over path groups and
corners and the sum of the two counts. It fails on a missing report, section or end line, on any line
it does not read, and on a report older than the controller or the flow's sources. The figures below
were made by `make all` followed by `signoff sim signoff/burrid.toml flow --corner tt`.

| figure | slow | fast | bench | limit |
|---|---|---|---|---|
| setup slack, recovery included (ns) | 73.327 | 77.238 | 73.327 | at least 0 |
| hold slack, removal included (ns) | 0.348 | 0.112 | 0.112 | at least 0 |
| route violations (DRC markers + antenna nets) | | | 0 + 0 | 0 |

The worst setup path runs from CHAL through the challenge check into the registered challenge. The
hold slack is set by the repair margin, and the flow placed 98 delay cells on input paths to reach it
because the input budget allows 0 ns. Without the derate the same database reads 73.677 ns setup at
slow and 0.142 ns hold at fast, so the derate is in effect. The routed block holds 1321 cells (154
registers) on 20341 um2, which is 49 % of the core. Every run gave the same figures (section 4).

The parasitics come from the flow's single OpenRCX rule set at both corners. Signoff's own timing,
with its minimum and maximum RC and one corner a session, judges blocks of kind block only and is not
run on the controller.

## 4 Run time

The table below gives the run times of three runs of the flow, made with two cores while other runs
shared the machine (one of them inside `make all`, one by `make flow` alone). The verification map of
Burrid: architecture allows 6 minutes for the flow.

| run | wall | CPU |
|---|---|---|
| the flow, whole | 3 min 9 s to 3 min 28 s | 4.7 to 5.2 min |
| detailed routing | 1 min 46 s to 2 min 4 s | 2.7 to 3.3 min |
| global routing | 27 to 29 s | 0.8 to 0.9 min |
| clock tree | 11 s | 0.2 min |
| `flow/report.tcl` | about 5 s | |

A fourth run, with an empty HOME as in CI, took 211 s for the flow's own steps and gave the same
figures.

## 5 Failures met

A first run with a utilisation of 30 % took 6 min 42 s (11.6 CPU-minutes), of which the detailed
router took 5 min 18 s. One Metal3 spacing violation between CLK and VDD stayed from the fourth
iteration to the nineteenth. The pin placer had put CLK on the east edge in line with a row's end,
next to the power ring's via stack, and the clock tree's rule gives CLK 0.42 um spacing where the pin
left 0.385 um. CLK is now kept to the top edge (`flow/pins.tcl`), where no via stack reaches the die
edge, and the utilisation is 40 %. The router has since ended with no violation after four iterations.

OpenSTA as installed has no `-corner` option on `report_worst_slack` (STA-0562), so the report uses
`report_checks -scenes CORNER -format slack_only`, which gives one slack for each path group.

## 6 Reset test

The reset testbench (`tb/digital/reset_tb.sv`) reads every output bit (SEL, CMP_CLK, RESP, VALID,
ERR and BUSY, 69 bits) at the readings listed in the table below. The outputs are not read before
RST_N falls. While RST_N is low, CHAL and CMP are driven unknown, so that a path from them into the
outputs is seen.

| phase | readings | when |
|---|---|---|
| asserted | 1 | 1 ns after RST_N falls, clock still stopped |
| held | 16 | each falling CLK edge, RST_N low |
| idle | 32 | each falling edge after RST_N rises, inputs known |
| evaluation | 160 | each falling edge from one valid START through VALID |

`tcl/logic_bench.tcl` compiles the bench with `iverilog -g2012`, runs it with `vvp -N` and counts the
output bits that read x or z at any reading (`tcl/logic_reset.tcl`). It fails when the compile or the
run fails, when a line is not understood, when the END line is missing or counts other readings, or
when a phase has other than its number of readings. With the plusarg `+before` the bench adds a
reading ahead of reset, where all 69 bits count as unknown. The tests use this as a known answer.
`signoff sim signoff/burrid.toml logic --corner tt` gave `unknown_outputs = 0`, which meets the
specification's limit of 0, in under a second.

The bench prints no `failures` figure yet, so the row logic_bench is not measured. That figure needs the
self-checking bench around the model, which is not built.
