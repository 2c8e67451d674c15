# Offset benches: one ngspice session a die

The trim and drift benches (tcl/trim_bench.tcl, tcl/drift_bench.tcl) drive ngspice through
tcl/ngspice_session.tcl, one process a deck and two a die (the full deck and a reduced deck of the same die,
section 10), and share their circuits and search in tcl/offset_bench.tcl. The circuit is
the trim bench's: both arrays with the first challenge closed as the source, the input switches, the bias,
the DAC with its level shifters and the comparator with its latch, and a series step on node B's side.
Every figure below is from the schematic, ngspice-45, one thread, `signoff sim` runs in this worktree on a
machine shared with three other workers (load about 4 on 8 cores), so the times are loaded times.

## 1. How the session works

ngspice is started once as `ngspice -p offset_bench.sp` with its output read through a pipe. Each batch
is a list of commands followed by `echo @@batch N done@@`, and the reply is every line up to that marker.
A batch fails when the process ends, when no marker arrives within 300 s (the process is then killed), or
when a line reports an error, a failed `meas`, an aborted analysis, a too small timestep, an unknown
command or a missing vector. A transient halted by a stop breakpoint is not an aborted analysis: ngspice
prints the met condition, a doAnalyses line and "simulation interrupted", and only that doAnalyses line is
excused. A value is read only from a `name = number` line, and nan, inf or a missing name fail. tests/ngspice_session.test covers the parsing and, with a resistor divider, a real process
(a failed measure, a time-out, a process that quits inside a batch).

A comparison alters only the DC sources that moved (code bits, CAL, the step), runs `tran 1n 59n 0 1.24n`
from a fresh operating point and measures V(A), V(B) at 9 ns and CMP at 58 ns, or where the stop
breakpoints of section 9.1 end the transient. Supplies are altered
directly (VDDA, VDDD, the logic levels and the clock's pulse), so no `reset` is needed.

The session keeps the die. In every run, V(A) - V(B) from an operating point at the end of the run
equals the first one to 0.1 uV (both benches fail otherwise), and the session's decisions reproduce the
old one-process-per-comparison bench exactly when the same steps are tried (section 3).

## 2. Temperature inside one process

`option temp=T` applies to the next analysis without a reset ("Doing analysis at TEMP = 70"), and a
`reset` would bring back the header's `.temp`. It is a real change. A kit NMOS (0.4/0.5 um, 0.3 V gate)
carried 342 nA at 27 C and 623 nA at 70 C, and 342 nA again after returning to 27 C. An rhigh resistor
(1 x 10 um at 1 V) carried 67.36 uA at 27 C and 74.43 uA at 70 C. In the drift bench, the current into
VDDA at 1.2 V read 6.08, 7.44 and 11.30 uA at 0, 27 and 70 C on seed 1 (6.24, 7.58, 11.41 on seed 2).

## 3. Numerical resolution of a decision

At reltol 1e-4 the comparator's decision near the flip is not monotonic in the step on a scale of about
30 uV. On seed 1 at tt, code 33, CAL low, single transients of the old deck decided 1, 0, 0, 1, 1, 0 at
steps of 0.65, 0.66, 0.67, 0.675, 0.677 and 0.68 mV. The flip also moves with the time step: for seed 3,
code 35, it read -421.1 uV with the default step, -414.9 uV with a 0.5 ns largest step, -364.9 uV with
0.2 ns, -402.4 uV with 0.1 ns and -389.9 uV at reltol 1e-5. At reltol 1e-3 it moved by more than 400 uV,
so the searches keep the configured 1e-4.

Two consequences follow. A bisection to 20 uV gives a result that depends on the steps it happens to try
by up to about 30 uV. Secondly, stopping the transient at 59 ns with ngspice's default largest step changed
one marginal read of the production search (seed 3, code 35, CAL high) and with it the trim code, so the
session gives the transient the largest step of the 62 ns run, 1.24 ns, which reproduces its decisions.

## 4. Trim bench

The production search reads 8 comparisons. The flip search starts at V(A) - V(B), widens by a factor of
4 from 0.64 mV until the decision changes and bisects to 20 uV, which is 7 comparisons on a trimmed die (6
since the far end of the first bracket is read last, section 9.1).

The table below compares the old bench (a new ngspice process a comparison, commit eba165e) with the
session bench, and with the session running the old bench's bisection grid (a one-off copy of the bench,
not kept), all at tt with seeds 1 to 3.

| seed | code, old / session | residual old | residual session | session, old grid | old time | session time |
|---|---|---|---|---|---|---|
| 1 | 33 / 33 | -0.6504 mV | -0.6775 mV | -0.6504 mV | 108 s | 57 s |
| 2 | 36 / 36 | +0.0996 mV | +0.0900 mV | +0.0996 mV | 109 s | 59 s |
| 3 | 34 / 34 | -0.6973 mV | -0.6925 mV | -0.6973 mV | 84 s | 56 s |

The old-grid column equals the old bench to the printed digit, so the session changes no decision. The
session bench's own grid lands 27, 10 and 5 uV from the old result, inside the band of section 3. Times are
the benches' trim_s, each run next to one more ngspice of this worktree and the other workers. A
comparison costs about 3 s here, and about 60% of that is the PSP model's evaluation (perf). The run is therefore 56 to 59 s, not 40 s. Only fewer
comparisons or a cheaper circuit would bring it down, because the time step and the operating point
cannot change without moving the figures (section 3).

Commands: `signoff sim signoff/burrid.toml trim --corner tt --samples 3 -j 1 --out build/final_trim`.

## 5. Drift bench

Each die is trimmed at 1.2 V and 27 C of its process corner, and the code is held. At each of the nine
points the bench takes V(A) - V(B) from an operating point and finds the flip. The first bracket is 80 uV,
centred on the offset that the points measured so far predict (the reference, plus the shift that the same
supply showed at 27 C, plus the shift that the same temperature showed at 1.2 V). The operating points
skip the direct Newton iteration, which never converges on this circuit (gmin stepping follows either way).
This saves a third of each operating point but moves a flip by up to 30 uV against the trim bench.

The following table gives Vos in mV at each point for seeds 1 to 10 at tt (`signoff sim
signoff/burrid.toml drift --corner tt --samples 10 -j 1 --out build/final_drift`).

| seed, code | 1.2 V 27 C | 1.08 V 27 C | 1.32 V 27 C | 1.2 V 0 C | 1.08 V 0 C | 1.32 V 0 C | 1.2 V 70 C | 1.08 V 70 C | 1.32 V 70 C | vos_shift_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| 1, 33 | -0.678 | -0.455 | -0.765 | -0.140 | +0.033 | -0.158 | -1.785 | -1.633 | -1.863 | 1.185 |
| 2, 36 | +0.090 | -0.118 | +0.298 | +0.538 | +0.260 | +0.775 | -0.823 | -1.000 | -0.763 | 1.090 |
| 3, 34 | -0.693 | -0.605 | -0.763 | -0.275 | -0.218 | -0.295 | -1.755 | -1.618 | -1.943 | 1.250 |
| 4, 34 | +0.738 | +0.590 | +0.900 | +0.885 | +0.788 | +1.098 | +0.350 | +0.193 | +0.523 | 0.545 |
| 5, 32 | -0.390 | -0.303 | -0.440 | -0.340 | -0.223 | -0.420 | -0.523 | -0.425 | -0.675 | 0.285 |
| 6, 33 | +0.550 | +0.600 | +0.600 | +0.520 | +0.483 | +0.580 | +0.580 | +0.680 | +0.513 | 0.130 |
| 7, 30 | -0.370 | -0.420 | -0.300 | -0.833 | -0.933 | -0.773 | +0.648 | +0.568 | +0.630 | 1.018 |
| 8, 30 | -0.170 | -0.303 | +0.038 | -0.603 | -0.633 | -0.465 | +0.728 | +0.463 | +0.985 | 1.155 |
| 9, 35 | +0.250 | -0.198 | +0.653 | +0.300 | -0.138 | +0.693 | +0.163 | -0.183 | +0.595 | 0.448 |
| 10, 33 | +0.070 | -0.033 | +0.188 | +0.248 | +0.175 | +0.395 | -0.303 | -0.523 | -0.098 | 0.593 |

Only seed 6 meets the 0.25 mV row; the worst die moves by 1.25 mV. Most of the shift is with temperature,
and its sign and size differ from die to die (-1.1 mV from 27 to 70 C on seeds 1 and 3, +1.0 mV on seeds
7 and 8), so it comes from mismatch whose temperature coefficient the trim at 27 C does not cancel. The
supply moves Vos by up to 0.45 mV between 1.08 and 1.32 V (seed 9). A run took 53 to 71 comparisons and
169 to 251 s, one run at a time next to the other workers, against the 30 s asked for.

## 6. DAC steps

tb/dac_steps.sp finds all 64 balance points in one nested DC sweep (9 input points 2 mV apart around a
straight line through the codes, the code stepping in Gray order so that one level shifter flips at a
time). The switch tree leaves nodes that only off switches touch, and the matrix turned singular at some
codes, so the sweep fell back to gmin stepping there and took 64 s. `option rshunt=1e12` removes that
(16 s at tt). Against 64 separate sweeps (66 s) the smallest step moved by 0.2 uV and code 0 by 7 uV.

The first table below was taken with the first cut's 1500-segment string and the first comparator core
(`signoff sim signoff/burrid.toml dac_steps -j 2`, no mismatch). At ff_hot its central step from code 32 to
33 was 1.323 mV, over the 1.2 mV row.

| corner | step_min_mv (code) | step_max_mv (code) | k0_mv | k63_mv |
|---|---|---|---|---|
| tt | 0.987 (0) | 1.186 (32) | -35.75 | +34.82 |
| ss_hot | 0.950 (0) | 1.061 (32) | -32.73 | +31.84 |
| ss_cold | 0.894 (0) | 1.060 (32) | -32.10 | +31.27 |
| ff_hot | 1.102 (0) | 1.323 (32) | -39.90 | +38.83 |

With the 1598-segment string and the two-stage core (extracted), the largest step at ff_hot is 1.186 mV and
the smallest at ss_cold 0.81 mV (CI run of 0d3e06b). At tt the steps run from 0.900 mV (code 0) to 1.048 mV
(code 32), with k0 at -31.98 mV and k63 at +31.06 mV (`signoff sim signoff/burrid.toml dac_steps --corner tt`,
run after that commit).

## 7. Arrays' dV drift

tb/arrays_drift.sp (written by tcl/arrays_drift_deck.tcl) sweeps the 256 challenges at the nine points in
one process, with the bit sources reading VDDD from its node so that they follow the supply. On seeds 1
and 2 at tt (`signoff sim signoff/burrid.toml arrays_drift --corner tt --samples 2 -j 1`, about 77 s a
run, about 28 s since the SEL buffers left the deck, doc/notes/bench_buffer_pins.md), the worst point is
1.32 V and 70 C, and dv_drift_mv reads 0.287 and 0.347 mV against the 0.15 mV
stretch row. The point rms values range from 0.057 mV (1.32 V 0 C) to 0.347 mV.

## 8. Top bench trim session

The top bench trims its die in a session on the top deck itself. Its circuit is written twice by one
procedure: once with the controller in Icarus (the challenge run) and once with plain sources on the
controller's buffer inputs (the session). The instances that draw mismatch (driver buffers, macro, CMP
receiver) stand in the same order in both, so the seed gives the same die. The session trims at 1.2 V and
27 C with CAL high, one comparison a read, because the transient has no noise and the seven votes of a read
agree. It then sets the corner's supplies and temperature and reads V(A) - V(B) for challenge 0 from an
operating point. The challenge run must show the same value before its first vote, within 0.2 mV (array
sigma is near 5 mV, so another die would almost never pass).

The table below lists the first runs (`signoff sim signoff/burrid.toml top --corner C --samples 2 -j 2`,
extracted core).

| corner | VDDD | seed | code | same-die difference | trim_s | run_s |
|---|---|---|---|---|---|---|
| tt | 1.2 V | 1 | 31 | 0.00 uV | 74.0 | 769.1 |
| tt | 1.2 V | 2 | 32 | 0.00 uV | 58.6 | 744.4 |
| ss_cold | 1.32 V | 1 | 31 | 6.48 uV | 89.5 | 1103.2 |
| ss_cold | 1.32 V | 2 | 32 | 2.59 uV | 86.0 | 1460.9 |

## 9. Run time of the trim and drift benches

A comparison is an operating point followed by a transient, and both are bound by the device evaluation of
about 740 MOS devices (322 in the arrays, 144 in the kit buffers and level shifters of the eight static logic
inputs, 129 in the DAC and 103 in the comparator). The table below profiles one session on the deck of run
`build/sim/ref_trim` (seed 1, tt, code 32) with `rusage`, started by hand outside `signoff sim`. The deck
holds the extracted core (tail, preamplifier, trim pair and latch from build/layout) and the schematics of
the other cells.

| Analysis                                           | Newton iterations | Time points, accepted / rejected | Analysis time |
|----------------------------------------------------|------------------:|---------------------------------:|--------------:|
| Operating point (gmin stepping)                    | 250               | -                                | 1.10 s        |
| Transient to 59 ns after its own operating point   | 583               | 124 / 31                         | 2.75 s        |
| Same, CAL low, 1.6 mV step, halted at 14.96 ns     | 563               | 93 / 40                          | 2.60 s        |

86% of the analysis time is matrix load. The latch decides between 10 and 15 ns. A transient halted there
still took 563 iterations, against 583 for the full one above, because the points after the decision are
settled ones at the largest step. The operating point is about a third of a comparison, and no setting
that keeps its result was found (section 9.3).

### 9.1 Changes kept

Three changes are kept, and each of them leaves every decision the benches use as it was.

- A transient ends at two stop breakpoints. The first halts it when a latch output passes 0.9 VDDA and
  the second when CMP has reached the clean level of that latch's decision. CMP is read there instead of at
  58 ns. No time step before a halt moves. A transient that does not halt in that order runs on to 59 ns
  and is read at 58 ns as before. The first halt is on the latch outputs because CMP can start high, as
  the output latch's state at the operating point varies. A first cut that halted on CMP passing 0.8 VDDA
  failed on seed 2, whose CMP was already high at the operating point of its first read.
- The production search re-reads its final code and the next one. A re-read at the same supply and
  temperature repeats the first read's transient from the same operating point, so the bench returns the
  first read's answer. Every re-read of runs `build/sim/ref_trim` and `build/sim/ref_drift` matched its
  first read to the printed digit.
- The flip search reads the first bracket's far end only when the bisection ends next to it. Every other
  probe is at the same step as before, so the flip is the same whenever the far end reads as the
  bisection assumed, and one probe a search is saved. A far end that reads otherwise widens the bracket as
  before (tests/offset.test, case offset-1.8, checks the flips against the former search on a stand-in
  whose decision is not monotonic within 15 uV of its threshold).

The production procedure (tcl/trim.tcl) is unchanged and still makes its 8 reads. reltol, the integration
method, the largest time step (section 3) and the operating-point options (section 5) are unchanged.

### 9.2 Figures and times

The runs were made with `signoff sim signoff/burrid.toml BENCH --corner tt --samples 3 -j 1 --out
build/sim/NAME`, tt with mismatch seeds 1 to 3, extracted core, on a machine where 8 to 10 other
ngspice runs shared the 8 cores (load 9 to 10), each run next to one other run of this worktree. The
times are therefore loaded times and vary by about 15% from run to run. The Newton iterations that the
session counts (`rusage totiter`, printed as `iterations`) do not depend on the load. The reference
iterations come from runs `ref_iter_trim` and `ref_iter_drift` of an export of commit edd0a67 outside this
worktree, in which only the print of the iterations was added.

The following table gives the trim bench. Every run read trim code 32.

| Seed | Residual, reference | Residual, new | Comparisons, reference / new | Iterations, reference / new | trim_s, reference / new |
|-----:|--------------------:|--------------:|-----------------------------:|----------------------------:|------------------------:|
| 1    | +0.3100 mV          | +0.3100 mV    | 15 / 12                      | 13867 / 9688                | 64.9 s / 40.2 s         |
| 2    | +0.1700 mV          | +0.1700 mV    | 15 / 12                      | 13987 / 9784                | 67.6 s / 45.6 s         |
| 3    | -0.4300 mV          | -0.4300 mV    | 15 / 12                      | 14611 / 10284               | 66.3 s / 40.7 s         |

The reference is run `build/sim/ref_trim` (commit edd0a67) and the new bench is run `build/sim/final_trim`
(commit 7daf02e). The comparisons include neither the two operating points of V(A) - V(B) nor the two
re-reads answered from the first read.

The next table gives the drift bench. Every run read trim code 32, and V(A) - V(B), Vos and the supply
current at each of the nine points equal the reference to the printed digit.

| Seed | vos_shift_mv (worst point) | Comparisons, reference / new | Iterations, reference / new | drift_s, reference / new |
|-----:|---------------------------:|-----------------------------:|----------------------------:|-------------------------:|
| 1    | 0.2625 (1.32 V, 70 C)      | 50 / 42                      | 49409 / 36917               | 225.4 s / 156.7 s        |
| 2    | 0.1475 (1.32 V, 70 C)      | 50 / 42                      | 51176 / 38025               | 226.4 s / 166.2 s        |
| 3    | 0.0900 (1.08 V, 70 C)      | 47 / 37                      | 49049 / 34424               | 254.9 s / 140.6 s        |

The reference is run `build/sim/ref_drift` (commit edd0a67) and the new bench is run `build/sim/final_drift`
(commit 7daf02e). Runs `build/sim/stop_trim` and `build/sim/stop_drift` (commit b912ff8, the stop
breakpoints alone) also gave the reference figures, in 48.5 to 69.2 s and 190.7 to 213.4 s.

The stop breakpoints save little (563 against 583 iterations in the profile above), and most of the saving
comes from the comparisons left out. The trim bench is 0.2 to 5.6 s over the 40 s asked for. The drift bench is about five
times over its 30 s (section 10.2 for the times with the reduced deck), because 37 to 42 comparisons of about 820 iterations each remain (6 production reads,
6 probes at the reference point, about 3 at each other point), besides 10 operating points of 250.

### 9.3 Change tried and dropped

`option gminfactor=5` (ngspice's default is 10) took 164 to 344 iterations for the operating point against
248 to 563, over five operating points of seed 1 at 1.08 to 1.32 V and 0 to 70 C in one session started by
hand. With the changes of section 9.1 it gave the reference residuals and codes in the trim bench (8704 to
10972 iterations, 40.7 to 46.5 s) and the reference Vos at every point of seed 1 in the drift bench (34553
iterations, 143.7 s), in runs `gmin_trim` and `gmin_drift` of a copy of this worktree outside it. The supply current at 9 ns moved at five of
the nine points of that seed, by up to 2.2 uA (6.84 against 7.96 uA at 1.08 V and 27 C), so the operating
point settles in another state of the circuit at those points. It was dropped for that reason, and the
drift run was stopped after seed 1.

### 9.4 Not tried

The following were considered and not run.

- A staircase of steps in one transient with the clock running would save an operating point a decision
  (about a third). Each evaluation leaves up to 20 uV of decision-dependent residual at the array nodes for
  the next one (doc/notes/kickback.md), so its decisions would not be those of a fresh operating point.
- A cheaper circuit for the drift points would replace the arrays by their Thevenin equivalent and the
  static logic inputs by ideal levels (since run in the benches, section 10). In one hand-started session on the deck of run `build/sim/ref_trim`
  (seed 1), the arrays replaced by 1 MOhm and 150 fF on each node and the eight static inputs by ideal
  sources, a 59 ns comparison took 853 iterations and 1.14 s against about 830 iterations and 3.8 s for
  the full deck, since the iterations cost about a third as much. Removing instances shifts the mismatch
  draws of every later instance, so that deck is another die. The benches' own version would need the
  draws kept and a same-die check against the full deck. Section 10 keeps the draws by putting the
  instances that stay first in both decks, and keeps the DAC in the reduced deck.
- A first bracket narrower than 80 uV moves the bisection grid and with it the figures within the band of
  section 3. In run `build/sim/ref_drift` the first probe missed the flip by 10 to 50 uV at most points and
  by 70 to 162 uV at 1.2 V and 70 C, so a 40 uV bracket would have widened at 10 of the 24 points.

## 10. Reduced deck

Since commit d79926c each die runs in two sessions, and since commit 13f350e both production searches run
on the reduced deck. The full deck is the circuit of section 1 and measures the arrays at each point, and
the reduced deck of the same die makes the comparisons that need no full deck. ngspice deals the mismatch draws in instance order (doc/notes/mismatch_draws.md), so both decks open
with the same instances in the same order: the comparator, the input switches, the bias, the clock's kit
buffer and level shifter, the CMP receiver and the DAC. The full deck continues with the SEL buffers, the
arrays and the buffers and level shifters of SLEEP, CAL and the code bits. The reduced deck has none of
these and stands in for them as follows.

| Stand-in | Element | Value |
|----------|---------|-------|
| node A, node B | DC source, series resistor, capacitor to ground | V and R of the full deck at the point, the array's own C |
| SLEEP, CAL, code bits | DC source on each level shifter output | 0 or VDDA |

At each point the full deck runs `dc itest 0 1n 1n` at the held code with CAL low, where `itest` drives
1 nA from node B into node A. The first point is the operating point and gives V(A), V(B), V(A) - V(B) and
the supply current, and the second, one continuation step on, gives each array's resistance. V(A) - V(B)
from the first point equals that of `op` to 0.24 nV (seed 1, tt), and it moves by 23 nV between codes 33
and 36, so the arrays' stand-ins do not depend on the code or on CAL. The capacitance is measured once a
die, at 1.2 V and 27 C, from the impedance at 1 kHz of an AC current source on the node. The array's own
capacitance is the full deck's less the reduced deck's with a 1 aF stand-in. Node B's step source stays in
both decks.

The values in the next table are those of the trim bench's runs at tt (`build/sim/red_trim`, extracted
core, 1.2 V and 27 C).

| Seed | R, node A  | R, node B  | C, node A | C, node B |
|-----:|-----------:|-----------:|----------:|----------:|
| 1    | 148.2 kOhm | 149.1 kOhm | 24.57 fF  | 24.56 fF  |
| 2    | 142.3 kOhm | 144.3 kOhm | 24.61 fF  | 24.63 fF  |
| 3    | 147.9 kOhm | 153.3 kOhm | 24.63 fF  | 24.60 fF  |

Most of a node's capacitance is the input switches and the preamplifier's input pair, which both decks
contain. In a hand-started session on seed 1 the full deck read 154.7 and 160.0 fF at nodes A and B, and
the reduced deck 130.1 and 135.5 fF. The array's own time constant is therefore about 3.6 ns and the
node's about 23 ns.

The benches use the two decks as the following table lists.

| Bench | Full deck | Reduced deck |
|-------|-----------|--------------|
| trim  | the arrays at code 32 and at the trimmed code, codes c and c + 1, the final V(A) - V(B) | production search, flip search, one read for the static check |
| drift | the arrays at code 32 and at each of the nine points, codes c and c + 1, the flip check at the reference, the final V(A) - V(B) | production search, every flip search |

Four same-die checks run in the benches, and each fails the run when it is out.

- Code (both): the full deck must read the trimmed code c and c + 1 with CAL high as the reduced deck
  first did. Every other code the search reads sits at least a code step (about 1 mV) from the decision
  threshold, far outside the band in which the decks may differ, so the production search on the full deck
  would end on the same code.
- Static (trim bench): the reduced deck repeats the full deck's last read. V(A) - V(B) at 9 ns must agree
  within 1 uV and the latch input, V(op) - V(on), within 50 uV. The runs read -0.01 to 0.00 uV on the
  latch input. A die of other draws misses by millivolts.
- Flip (drift bench): at 1.2 V and 27 C the full deck must read 1 at 30 uV below the reduced deck's flip
  and 0 at 30 uV above it.
- Repeat (both): V(A) - V(B) on the full deck at the end of the run must equal the first reading at that
  code within 0.1 uV.

The API for another bench is `offset::open_die` (both sessions), `offset::point volts celsius code`
(supply, temperature and the stand-ins, returning V(A) - V(B) and the rest) and `offset::vos_at code
values guess width` (the flip search on the reduced deck, returning Vos). `offset::arrays_capacitance`
sets the capacitances once a die, and `offset::check_code` and `offset::check_flip` are the checks above.

Since commit e2418c6 the drift and model benches make their flip searches at the held code on a third deck,
the held deck, where the trim DAC's outputs are stand-ins set from the full deck at each point as the arrays
are. A fifth check compares it with the reduced deck at the reference. doc/notes/offset_method.md gives the
deck, the check and the comparison that let it stand. The trim bench is unchanged.

### 10.1 Reference runs on the reordered deck

Reordering the instances re-deals every die, so the references were taken again on the full deck with the
new order (commit d979085, the search and the deck of section 9 otherwise). The trim references are run
`build/sim/ref3_trim` of this worktree. The drift references are runs `ref_drift_tt`, `ref_drift_ss_hot`
and `ref_drift_ff_hot` of an export of commit d979085 outside this worktree, because a drift run reads the bench's
files when each sample starts. Every run is `signoff sim signoff/burrid.toml BENCH --corner C --samples N
-j 1` on the extracted core, mostly with two runs side by side on a machine with a load of about 3. Two samples is
the smallest count `signoff sim` runs at a corner. An earlier order with the DAC after the arrays (commit
5776d9b, run `build/sim/ref2_trim`) was given up before its drift references were complete.

The next table lists the reference figures.

| Corner | Seed | Trim code | Residual (trim bench) | vos_shift_mv (worst point) | trim_s | drift_s |
|--------|-----:|----------:|----------------------:|---------------------------:|-------:|--------:|
| tt     | 1    | 33        | +0.0100 mV            | 0.4725 (1.32 V, 70 C)      | 35.9 s | 200.5 s |
| tt     | 2    | 32        | -0.4900 mV            | 0.0900 (1.32 V, 70 C)      | 35.4 s | 111.5 s |
| tt     | 3    | 31        | +0.0300 mV            | 0.4350 (1.32 V, 70 C)      | 39.7 s | 205.2 s |
| ss_hot | 1    | 33        | -                     | 0.2325 (1.32 V, 70 C)      | -      | 163.2 s |
| ss_hot | 2    | 32        | -                     | 0.0300 (1.32 V, 70 C)      | -      | 125.9 s |
| ff_hot | 1    | 33        | -                     | 1.2225 (1.32 V, 70 C)      | -      | 261.4 s |
| ff_hot | 2    | 33        | -                     | 0.2175 (1.08 V, 70 C)      | -      | 164.6 s |

These are other dies than those of sections 5 and 9 and of the CI run of 34bbc28, so their drift figures
are not comparable with those. Seeds 1 to 3 at tt give 0.09 to 0.47 mV, two of three over the 0.25 mV row.

### 10.2 Same dies on the reduced deck

Two cuts were run, each alone on the same machine (load 1 to 7 from the other workers). The first (commit
d79926c, runs `build/sim/red_trim`, `red_drift`, `red_drift_ss_hot` and `red_drift_ff_hot`) ran the trim
bench's production search on the full deck, and the drift bench's on the reduced deck without the code
check. The second (commit 13f350e, runs `build/sim/final_trim`, `final_drift`, `final_drift_ss_hot` and
`final_drift_ff_hot`) runs both searches on the reduced deck with the code check. In every run of both cuts,
every trim code, every production read, every residual and, at each of the nine points, every V(A) - V(B)
and Vos equals the reference to the printed digit (0.1 uV for V(A) - V(B), 2.5 uV for Vos). The flips,
which are Vos plus V(A) - V(B), are therefore equal too, well within the 30 uV asked for.

The next table gives the drift bench's counts and times.

| Corner | Seed | Comparisons, reference / 13f350e (full deck) | Iterations, reference / 13f350e | drift_s, reference / d79926c / 13f350e |
|--------|-----:|---------------------------------------------:|--------------------------------:|---------------------------------------:|
| tt     | 1    | 61 / 65 (4)                                  | 55081 / 57896                   | 200.5 s / 105.7 s / 114.3 s            |
| tt     | 2    | 36 / 40 (4)                                  | 31273 / 35623                   | 111.5 s / 66.9 s / 76.2 s              |
| tt     | 3    | 63 / 67 (4)                                  | 54337 / 59165                   | 205.2 s / 94.4 s / 103.2 s             |
| ss_hot | 1    | 48 / 52 (4)                                  | 46699 / 48297                   | 163.2 s / 115.9 s / 119.7 s            |
| ss_hot | 2    | 36 / 40 (4)                                  | 31059 / 35758                   | 125.9 s / 65.5 s / 67.0 s              |
| ff_hot | 1    | 80 / 84 (4)                                  | 66831 / 73493                   | 261.4 s / 137.5 s / 127.6 s            |
| ff_hot | 2    | 44 / 48 (4)                                  | 39001 / 43150                   | 164.6 s / 81.0 s / 97.5 s              |

The following table gives the trim bench at tt.

| Seed | Comparisons, reference / d79926c / 13f350e (full deck) | trim_s, reference / d79926c / 13f350e |
|-----:|-------------------------------------------------------:|--------------------------------------:|
| 1    | 12 / 13 (6) / 15 (2)                                   | 35.9 s / 37.4 s / 29.7 s              |
| 2    | 12 / 13 (6) / 15 (2)                                   | 35.4 s / 36.4 s / 31.9 s              |
| 3    | 12 / 13 (6) / 15 (2)                                   | 39.7 s / 36.0 s / 35.8 s              |

The iterations are the sum over both sessions, and an iteration of the reduced deck costs about a third of
one of the full deck. The reference times were taken next to one other run and the new ones alone, so the
ratios flatter the new benches somewhat. The first cut's trim bench ran again at a load of about 6 (run
`build/sim/final2_trim`, commit 1ec88dd) in 41.3 to 43.2 s, over the 40 s, which is why the second cut
moved its production search. The drift bench of that commit (run `build/sim/final2_drift`) took 80.1 to
108.4 s with the same figures.

After the stand-ins' figures were split to one a line (commit 0010684), runs `build/sim/final3_trim` and
`final3_drift` at tt gave the same figures again in 27.8 to 36.7 s and 70.7 to 111.8 s.

The trim bench meets its goal at 29.7 to 35.8 s. The drift bench takes 76.2 to 114.3 s at tt (67.0 to
127.6 s at the corners) against 30 s, which is not met. A hand profile on the decks of seed 1 (tt, code 33,
four comparisons each, one session at a time) read 3.1 s a comparison on the full deck and 1.12 s on the
reduced deck. The DAC is about 60% of the reduced deck's time, since the same deck without it read 0.44 s.
A drift run at tt therefore spends about 45 to 80 s in 36 to 63 comparisons on the reduced deck, about
13 s in eleven DC sweeps on the full deck, about 14 s in the four comparisons of the code and flip checks
and about 4 s in the capacitance and the two sessions' start.

### 10.3 Tried and dropped

- Stand-ins for VTRIM and VMID, with the DAC out of the reduced deck. The DAC's outputs share the string:
  on seed 1 at code 33 the output impedance at DC read 739 kOhm at VTRIM, 714 kOhm at VMID and 709 kOhm
  between them, so two independent sources of those resistances put 1.45 MOhm instead of about 35 kOhm in
  the path of a differential disturbance. In a first hand test with such sources, V(VTRIM) - V(VMID) was
  16 uV off the full deck's at 12.5 ns. The stand-ins were then given the resistance to the string from a
  second test current from VMID into VTRIM in the same sweep (30.2 and 5.3 kOhm on seed 1), and the own
  capacitances 229 to 252 fF. Every production read then needs a full-deck operating point at its code. In
  runs `build/sim/red2_drift` (tt, seeds 1 to 3, not committed) the drift bench took 58.3 to 74.7 s and gave
  the same codes and vos_shift_mv, but seed 1 moved by +15 uV at 1.32 V and 27 C and by -5 uV at 1.32 V and
  0 C. It was dropped because it moves figures, if within the band of section 3, and saves less than the
  profile promised, as the full-deck sweeps grew from 11 to 17.
