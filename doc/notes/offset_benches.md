# Offset benches: one ngspice session a die

The trim and drift benches (tcl/trim_bench.tcl, tcl/drift_bench.tcl) drive one ngspice process a die
through tcl/ngspice_session.tcl, and share their circuit and search in tcl/offset_bench.tcl. The circuit is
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
times over its 30 s, because 37 to 42 comparisons of about 820 iterations each remain (6 production reads,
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
  static logic inputs by ideal levels. In one hand-started session on the deck of run `build/sim/ref_trim`
  (seed 1), the arrays replaced by 1 MOhm and 150 fF on each node and the eight static inputs by ideal
  sources, a 59 ns comparison took 853 iterations and 1.14 s against about 830 iterations and 3.8 s for
  the full deck, since the iterations cost about a third as much. Removing instances shifts the mismatch
  draws of every later instance, so that deck is another die. The benches' own version would need the
  draws kept (instances that draw and evaluate nothing) and a same-die check against the full deck, and
  the trim and the ten operating points of V(A) - V(B) would stay on the full deck, about 30 s of every run.
- A first bracket narrower than 80 uV moves the bisection grid and with it the figures within the band of
  section 3. In run `build/sim/ref_drift` the first probe missed the flip by 10 to 50 uV at most points and
  by 70 to 162 uV at 1.2 V and 70 C, so a 40 uV bracket would have widened at 10 of the 24 points.
