# Offset method of the model bench

The model bench and the drift bench find a die's trimmed offset at the nine supply and temperature points
by a transient flip search at the held trim code (offset::drift_die). Every flip search now runs on the
held deck, which is the reduced deck without the trim DAC. Its outputs VTRIM and VMID are stand-ins set
from the full deck at each point, as the array nodes already are. The search, its first brackets and its
predictions are unchanged, and on 20 dies it gave the offset of the reduced deck within 0.015 mV at every
point (section 3). A DC balance of the preamplifier with the latch's share carried from the reference was
tried as well. It is cheaper still but differs from the present method by up to 0.118 mV where 0.03 mV is
allowed, so it is not used. Every figure below is from the schematic (`--schematic`), on the working tree
on top of commit 26966ae, which holds the three-stage preamplifier uncommitted.

## 1. Held deck

The held deck keeps the reduced deck's leading part line for line up to the DAC, which was its last
instance, so every mismatch draw before it is the full deck's. The stand-ins are listed in the following
table.

| Stand-in | Element | Value |
|----------|---------|-------|
| node A, node B | DC source, series resistor, capacitor to ground | as in the reduced deck |
| VTRIM, VMID | DC source, series resistor, capacitor to ground | V and R of the full deck at the point, the DAC's own C |
| SLEEP, CAL, code bits | DC source on each level shifter output | 0 or VDDA |

At each point the full deck's sweep of the arrays' test current (`dc itest 0 1n 1n`) gains an outer loop of
a second test current, 0 to 2 nA from VMID into VTRIM. The first point is still the operating point, so
the arrays' figures are unchanged, and it gives V(VTRIM) and V(VMID). The resistances come from the third
and fifth points. They are not taken from the operating point because at ff_hot its VTRIM and VMID sat up
to 70 uV off the continuation points in common mode, which made one resistance negative on two dies of ten.
The DAC's own capacitance is measured once a die, at code 32 and the reference point, as the reduced deck's
capacitance at the node at 1 kHz less the held deck's with a 1 aF stand-in.

On the 20 dies of section 3 the stand-ins at the reference read as follows.

| Node | Resistance | Capacitance |
|------|-----------:|------------:|
| VTRIM | 20.7 to 29.4 kOhm | 235 to 238 fF |
| VMID | 3.4 to 8.8 kOhm | 258 to 262 fF |

The resistances are those of the switch paths, because the test current flows from one output into the
other and the string's resistance common to both taps carries none of it. The stand-ins therefore hold the
outputs' common mode more firmly than the string does. No decision showed it (section 3).

At the reference the held deck must compare as the reduced deck does, at the held code with CAL low and the
held deck's flip. V(A) - V(B) must agree within 1 uV and the latch's input within 0.2 mV, which is about
1 uV at the input behind the preamplifier's gain of about 220, and the run fails otherwise. A die of other
draws misses by millivolts. The 20 dies read 0.0000 uV and 23 to 36 uV, which was not traced further. The
full deck is no reference for this check, because its V(A) - V(B) differs from the stand-ins' by 0.1 to
0.3 uV, which is 56 to 108 uV at the latch (a first cut that compared with the full deck stopped 5 dies of
10 at tt). The full deck's checks of the code, the flip and the final V(A) - V(B) are unchanged, and the
flip check reads the held deck's flip.

## 2. DC balance (tried, not used)

At each point a DC sweep of the step on the held deck, 11 points 20 uV apart around the predicted flip,
finds where V(op) - V(on) crosses zero with the latch in reset (the clock is low at the operating point).
The crossing is interpolated between its two neighbours, and the slope there is the preamplifier's gain. At
the reference the held deck's flip is found as well, and the flip less the balance is the latch's share.
Elsewhere the share is carried as a constant at the latch's input (divided by the point's gain) or, as a
second variant, as a constant at the input. A point away from the reference costs 0.1 to 1.1 s (mean
0.35 s) against 1.0 to 8.9 s (mean 2.3 s) for a flip search on the held deck.

The gain read 221 at 1.2 V and 27 C, 348 at 0 C and 110 at 70 C (tt, seed 1). The share at the reference
ranged from -0.046 to +0.040 mV at tt and from -0.164 to +0.134 mV at ff_hot. It does not follow the gain
alone. On seed 1 at tt it is -0.046 mV at the reference, the gain ratio makes it -0.092 mV at 1.2 V and
70 C, and the flip less the balance there is -0.126 mV. At 70 C it also moves with the supply, by about
0.02 mV either way, where the gain moves by 2%. Section 3 gives the result.

## 3. Comparison

The comparison bench (tcl/offset_compare.tcl, bench `offset_compare`) opens a die's three sessions once,
trims it, and runs offset::drift_die with the present method (flip search on the reduced deck). At each
point, once that is done, the held deck's flip search and the DC balance measure the same die at the same
point, each with its own predictions. It prints every method's Vos, the difference to the present method
and each method's time. The rule was that a method stands only where all nine points of every die agree
within 0.03 mV.

The following table gives the worst |difference| over the ten dies of each corner, with its seed and
point.

| Method | tt, seeds 1 to 10 | dies over 0.03 mV | ff_hot, seeds 1 to 10 | dies over 0.03 mV |
|--------|-------------------|------------------:|-----------------------|------------------:|
| held deck flip | 0.0150 mV (seed 10, 1.08 V 27 C) | 0 | 0.0000 mV | 0 |
| DC balance, share at the latch's input | 0.0552 mV (seed 1, 1.32 V 70 C) | 4 | 0.1180 mV (seed 1, 1.32 V 70 C) | 7 |
| DC balance, share at the input | 0.1001 mV (seed 1, 1.32 V 70 C) | 4 | 0.2831 mV (seed 1, 1.32 V 70 C) | 10 |

The held deck's offsets equal the reduced deck's to the printed 0.1 uV at 177 of the 180 points. On seed
10 at tt (code 31) the two searches at 1.08 V and 27 C ended 0.015 mV apart, and the two points predicted
from that one (1.08 V at 0 C and at 70 C) 0.005 mV apart. The held deck meets the rule and is used by the
model and drift benches. Neither DC balance meets it. Its worst points are at 70 C, mostly 1.32 V, where
the latch's share moves most (section 2).

## 4. Time

The comparison bench times each method over the nine points on the same die in the same process, without
the same-die checks. The DC balance includes its flip search at the reference. The runs shared the
machine with other workers (load about 1.5 to 3).

| Corner | Flip search, reduced deck | Flip search, held deck | DC balance |
|--------|--------------------------:|-----------------------:|-----------:|
| tt | 37.5 to 66.6 s, mean 52.1 s | 13.8 to 27.4 s, mean 20.2 s | 4.3 to 7.2 s |
| ff_hot | 45.8 to 70.1 s, mean 56.4 s | 16.1 to 28.1 s, mean 22.6 s | 5.1 to 8.2 s |

The held deck also adds a third session, the DAC's capacitance once a die, four continuation points to
each array sweep and one comparison on each of the reduced and held decks for its check, which were not
timed apart. The model bench at tt was timed before and after the change in two ways, as the next table
lists.

| Run | Seed 1 model_s (offset_s) | Seed 2 model_s (offset_s) |
|-----|---------------------------|---------------------------|
| `signoff sim`, before | 156.8 s (129.6 s) | 152.3 s (123.0 s) |
| `signoff sim`, after | 172.8 s (138.7 s) | 161.4 s (128.8 s) |
| `signoff sim`, after, final code | 150.1 s (123.0 s) | 146.9 s (118.8 s) |
| by hand, before and after side by side, before | 161.0 s (139.1 s) | 174.1 s (136.8 s) |
| by hand, before and after side by side, after | 144.3 s (116.7 s) | 150.3 s (119.2 s) |

The `signoff sim` runs were made under different loads from other workers (the unchanged cells part took
20 s in the first, 24 to 27 s in the second and 19 to 21 s in the third), so they do not compare well. The
third ran the final code, whose only change since the second is the held check's limit. In the
side-by-side runs, each on the header and netlist of the second `signoff sim` run, the offset part is 22.4
and 17.6 s shorter (seeds 1 and 2) and the run 10 and 14% shorter. Every figure the model bench prints is
the same in both. At about 20 s a run, the 120 runs of the CI run save about 40 of its 480 CPU-minutes
(8%), against the 11% that 67.5 to 60 minutes needs if the CI run scales with its CPU time. Under the CI
run's load each run is slower and the saving may be larger, which was not measured.

## 5. Runs

| Run | Command | Folder |
|-----|---------|--------|
| comparison | `signoff sim signoff/burrid.toml offset_compare --corner tt,ff_hot --schematic --samples 10 -j 3 --out build/signoff/offset_method.compare` | build/signoff/offset_method.compare |
| model bench before | `signoff sim signoff/burrid.toml model --corner tt --schematic --samples 2 -j 2 --out build/signoff/offset_method.model_before` | build/signoff/offset_method.model_before |
| model bench after | the same with `--out build/signoff/offset_method.model_after` and `model_final` | build/signoff/offset_method.model_after, model_final |
| side by side | tcl/model_bench.tcl of commit 26966ae and the changed one, by hand with the environment of `signoff sim` | build/signoff/offset_method.ab |

The figures above are from the last of three passes. The first compared the held deck with the full deck
and stopped on 5 of the 10 dies at tt (section 1). The second stopped on four dies, on two faults since
fixed: the DC sweep's point count (ngspice counted one point fewer on tt seeds 8 and 10) and the
resistances from the operating point (ff_hot seeds 4 and 5, section 1). Its held check also ran at the
offset in place of the flip (build/signoff/offset_method.compare_pass2). The worst differences of the 16
dies it finished equal the last pass's. The held check's limit was 50 uV in these passes and is 0.2 mV
since, to hold 1 uV at the input. The last pass would have passed either. The bench of commit 26966ae in
the side-by-side runs sources the changed tcl/offset_bench.tcl, whose flip method on the reduced deck
gave the offsets of the `signoff sim` run before the change to the printed digit (seeds 1 and 2).

## 6. AC runs halted by the stop breakpoints

In the CI run of 48cd9ba the model bench stopped on 4 of the 40 dies at ss_hot (seeds 7, 14, 21 and 35),
in the DAC's capacitance on the reduced deck: the AC run at VTRIM printed "ac simulation interrupted" and
no impedance.

- Cause: the session's two stop breakpoints (a latch output past 0.9 VDDA) are tested on every analysis,
  the AC solution included. With 1 A of AC current into VTRIM the latch outputs' response passed the
  limit on those dies, and the run halted. The noise run already cleared the breakpoints; the capacitance
  runs did not.
- Fix: offset::node_capacitance clears the breakpoints for its AC run and sets them again after it.
- With the fix, `signoff sim signoff/burrid.toml model --corner ss_hot --samples 7 -j 7` (working tree on
  48cd9ba, extracted core, model) ran all seven dies, seed 7 included, and seeds 1, 2, 3, 5 and 6 read the
  same intra-HD and drift as in that CI run.

## 7. Warm start of the held and reduced decks

Each analysis in an offset session begins with an operating point, and ngspice's direct Newton iteration
never converges on these decks from nothing, so every point was found by gmin stepping: 450 to 612
iterations, 0.4 to 0.6 s on the held deck and about 2 s on the full deck. A copy of the model bench with
each ngspice batch timed by analysis (seed 2 at tt) spent 51 s in 43 transients on the held deck, 28 s in
11 DC sweeps, 27 s in 9 noise runs, 21 s in 4 transients and 9 s in 8 AC runs on the full deck, and 11 s
in 7 transients on the reduced deck.

The held and reduced decks now start warm (ngspice::start_warm, offset::start). The session takes the
deck's operating point at 1.2 V and 27 C once, writes every node voltage as a .nodeset into a file that
the deck includes, and starts again. From there the direct iteration converges at all nine points, with
the answer of gmin stepping. Two groups of nodes are left out, because KLU rejects a nodeset on a node
without a diagonal entry: nodes set by a voltage source to ground and the DAC string's nodes between two
rhigh segments. The output latch is set cleared (Q low), as a wake leaves it, because gmin stepping
often leaves it at its metastable point (Q 0.47 V, QB 0.50 V at tt).

The full deck stays on gmin stepping. The table below gives the Newton iterations that ngspice counted
on the full deck of seed 1 at tt, run by hand with and without the nodeset.

| Analysis (full deck)                       | Without nodeset | With nodeset |
|--------------------------------------------|----------------:|-------------:|
| Operating point, 1.2 V 27 C                |             564 |           31 |
| Operating point, 1.08 V 0 C, after it      |             786 |          788 |
| Array sweep, 1.08 V 0 C, with its DAC loop |             904 |         2676 |

Away from 1.2 V and 27 C the direct iteration fails from the nodeset as well, and each outer step of the
array sweep restarts from the nodeset and falls back to gmin stepping.

Two other changes were tried and dropped. Source stepping in place of gmin stepping on the full deck
(`option gminsteps=0`) took a third of the iterations and halved the noise runs, but doubled the array
sweeps, and in a noise run at ss_hot (seed 1, 0 C, sparse solver) it had not found the operating point
after five minutes. A warm full deck was measured in a first version (tt, seed 2), where its array
sweeps took 116 s in place of 28 s.

The comparison now ends each transient once, and never resumes it. In the first trials of the warm
start, a transient that was halted and resumed on a deck with a nodeset stopped with "Timestep too
small" at node iref. A later attempt to reproduce this by hand on the held and full decks of seed 1 at
tt (a halt at 14 ns, or the old breakpoints on the latch outputs and then on CMP, each followed by a
resume) finished normally, so the cause is not known. The two stop breakpoints
now each require both conditions of a decision: CMP past 0.8 VDDA with OUTP past 0.9 VDDA, and CMP under
0.2 VDDA with OUTN past 0.9 VDDA. CMP is read at the halt. A halt before the clock edge, or with CMP
not clean or against the latch, runs the transient again without stops and reads CMP at 58 ns
(tests/offset.test cases 3.3 to 3.16).

The model bench (extracted core) ran on the same ten dies at tt, ff_hot and ss_hot before (commit 08b4fb1) and after
(its working tree with this change). The table below gives the result. Both ran in clones side by side
with other work on the machine, two runs a corner at a time, so their times compare only roughly.

| Corner | Points | Equal | Worst difference | model_s before   | model_s after    |
|--------|-------:|------:|-----------------:|------------------|------------------|
| tt     |     90 |    90 |        0.0000 mV | 180 to 209 s, mean 195 s | 145 to 173 s, mean 159 s |
| ff_hot |     90 |    90 |        0.0000 mV | 155 to 209 s, mean 178 s | 148 to 194 s, mean 163 s |
| ss_hot |     90 |    90 |        0.0000 mV | 142 to 206 s, mean 173 s | 138 to 182 s, mean 161 s |

Every figure that the model bench prints was the same in both, the intra-HD, inter-HD, trim code and
noise included, and no comparison was retried. The warm start meets the rule of section 3 and is used by
the model, drift and trim benches, which open their sessions with offset::open_die. The commands are
`signoff sim signoff/burrid.toml model --corner C --samples 10 -j 2` for C in tt, ff_hot and ss_hot, in
/tmp/cold (08b4fb1) and /tmp/warm (the change); the folders were not kept.

In the CI run of 00d88fe the model bench's 120 runs took 103 to 203 s each, 289 minutes in all against
327 in that of 13f5c2b, and every row read the figure of 13f5c2b. The trim bench took 40.6 to 57.9 s a
run against 49.3 to 73.5 s. The whole run took 63 min 59 s and 459.9 CPU-minutes (73 min 40 s and 530.4
before).
