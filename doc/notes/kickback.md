# Kickback at the array nodes

Each first-stage output of the preamplifier (o1p, o1n) carries a 0.5 pF MIM capacitor to vssa, which holds
the output still while the strong-arm latch evaluates and resets. With these capacitors, V(A) - V(B) read
before votes 2 to 7 of a challenge differs from the reading before vote 1 by at most 46.8 uV in the top
bench (ss_cold, CI run of 34bbc28, extracted core), against the row dv_shift's 50 uV. Almost all of it is
one step between the first vote and the second; votes 2 to 7 agree within 10 uV (section 4).

## 1. Cause

When the latch evaluates, its input pair's sources jump and the regeneration pulls the second stage, and
through its gates the first-stage outputs. Those outputs have only their rhigh loads (175 kOhm in the
schematic) and the gates of stage 2 and the trim pair to hold them, so they move by hundreds of mV in
common mode. The input pair's gate-drain capacitance passes part of that to INP and INN and so to the
array nodes (about 1 MOhm of four cells, about 150 fF), which have not fully recovered when the next vote
is read 100 ns after the reset edge. The part that depends on the decision is differential.

The first sign was in the trim bench (tcl/trim_bench.tcl, tt, two seeds, schematic, one-stage
preamplifier): one die's residual offset read 1.38 mV, outside the +-0.6 mV that the rounding search
leaves, and V(A) - V(B) moved from 5.64 mV to 4.50 mV across one evaluation. Since then the trim bench
reads V(A) - V(B) just before the latch evaluates, and the top bench reads dV one clock period before
each sample edge, when CMP_CLK rose, which is the input the latch decided on.

## 2. Capacitors

The two capacitors are listed below. Both are the kit's cap_cmim, with the top plate on the output, so the
Metal5 bottom plate on vssa shields the output from the devices underneath.

| Instance | Top plate | Bottom plate | Size (um) | Value (tt) |
|----------|-----------|--------------|-----------|-----------:|
| xc1n     | o1n       | vssa         | 11 x 30   | 0.498 pF   |
| xc1p     | o1p       | vssa         | 11 x 30   | 0.498 pF   |

The value was read from an .ac run of the kit subcircuit alone at 1 MHz (cornerCAP.lib cap_typ). The
layout places them over the stage 1 loads as mirror images about the block's centre line, within the
block's existing outline (doc/notes/core_layout.md).

## 3. Results

The kickback figures come from a deck outside the project, built from the offset bench's deck
(`offset::deck` in tcl/offset_bench.tcl) with the comparator clock changed to a train of seven votes,
`pulse(0 1.2 100n 1n 1n 99n 200n)`, over a 1.5 us transient at reltol 1e-3. V(A) - V(B) is read 1 ns
before each rising clock edge. The header is tt at 1.2 V and 27 C with mismatch seed 1. Before is the
extracted core of commit 9d23e34, where this change starts, and after is the extracted core of this
layout, taken from the cells.spice that `signoff sim signoff/burrid.toml noise --corner tt` writes. The
table lists the largest change from vote 1 to votes 2 to 7. The capacitors' own mismatch draws give the
instances after them other values for seed 1 (doc/notes/mismatch_draws.md), so the comparator is not quite the
same die before and after; the arrays, which come first, are.

| Challenge | V(A) - V(B) at vote 1 | Change, before | Change, after |
|----------:|----------------------:|---------------:|--------------:|
| 0         | 1.333 mV              | 158.2 uV       | 4.1 uV        |
| 1         | -4.306 mV             | 117.6 uV       | 20.5 uV       |
| 10        | -4.789 mV             | 92.1 uV        | 15.8 uV       |
| 12        | -3.038 mV             | 208.8 uV       | 18.6 uV       |

In the same runs the common mode of o1p and o1n moved by +151 to -256 mV during a vote before and by
+30 to -38 mV after, and each array node by +69 to -117 mV before and by +14 to -20 mV after.

The benches below were run with `signoff sim signoff/burrid.toml BENCH --corner C -j 2` on the extracted
core, before on an export of commit 9d23e34 and after on this tree. The decision times are those of
`signoff run signoff/core.toml`, the slower of +1 mV and -1 mV.

| Bench, corner          | Figure       | Limit        | Before | After  |
|------------------------|--------------|--------------|-------:|-------:|
| noise, ss_hot          | vn_in_mv     | at most 1.2  | 0.1634 | 0.1456 |
| wake, ss_cold          | settle_us    | at most 12.8 | 3.745  | 3.755  |
| trim_span, ss_cold     | half_span_mv | at least 25  | 27.553 | 27.553 |
| core_decision, tt      | t_decide_ns  | at most 30   | 3.187  | 2.922  |
| core_decision, ss_cold | t_decide_ns  | at most 30   | 6.950  | 6.069  |
| core_decision, ff_hot  | t_decide_ns  | at most 30   | 2.299  | 2.221  |

The noise falls because the capacitors narrow the first stage's bandwidth. Why the decision is faster has
not been looked into.

## 4. Top bench

The top bench was run with the capacitors at every corner of the dv_shift row (`signoff sim
signoff/burrid.toml top --corner C --samples 2 -j 2`, with `--at vddd=1.2` at ss_cold, at commit edd0a67,
extracted core, each die trimmed once at 1.2 V and 27 C). The table gives each run's figures.

| Corner  | Seed | Code | dv_shift_uv | Wrong | Judged | idd_ua |
|---------|-----:|-----:|------------:|------:|-------:|-------:|
| tt      | 1    | 32   | 42.58       | 0     | 13     | 8.60   |
| tt      | 2    | 32   | 37.52       | 0     | 14     | 8.65   |
| ss_hot  | 1    | 31   | 35.99       | 0     | 13     | 6.57   |
| ss_hot  | 2    | 32   | 36.20       | 0     | 14     | 6.59   |
| ss_cold | 1    | 31   | 43.24       | 0     | 13     | 5.85   |
| ss_cold | 2    | 32   | 44.36       | 0     | 14     | 5.86   |
| ff_hot  | 1    | 32   | 1.58        | 0     | 13     | 38.65  |
| ff_hot  | 2    | 32   | 1.51        | 0     | 13     | 38.98  |

Every run meets the 50 uV row. The first cut read 249 and 140 uV at tt on seeds 1 and 2, which are other dies
for the instances after the capacitors (section 5). What is left is
almost all a single step between the first vote and the second: V(A) - V(B) before votes 2 to 7 agrees
within 10 uV in every challenge (5 to 10 uV at ss_hot, ss_cold and tt, 1 uV at ff_hot), and the step mostly widens |dV| (challenge 0 of tt seed 1 reads 5.643 mV
before vote 1 and 5.677 to 5.685 mV before the others; over the ten top runs of the CI run of d809abf, the
step widened |dV| by more than 1.5 uV in 116 challenges and narrowed it in 10). The decision-dependent part
between later votes is therefore at most 10 uV. The cause of the first step has not been looked into.

The CI run of 734ce6e, whose top bench drives SEL without the kit buffers and so holds other dies for the
same seeds (doc/notes/top_bench_time.md, section 5), read 26.4 to 26.9 uV at tt, 34.4 to 34.9 uV at ss_hot,
44.1 to 46.8 uV at ss_cold and 1.9 to 2.2 uV at ff_hot.

## 5. Effect on the drift

The drift bench on ten seeds at tt read 0.01 to 0.61 mV before the capacitors (`signoff sim
signoff/burrid.toml drift --corner tt --samples 10 -j 8`, export of commit 4b45ab5) and 0.07 to 0.95 mV
with them (CI run of 734ce6e), with four and three seeds over the 0.25 mV row. These are not the same
dies. The kit's cap_cmim draws a mismatch value of its own under the mismatch corner, and ngspice deals
the draws in instance order, so every instance after the two capacitors gets other values for the same
seed (doc/notes/mismatch_draws.md). The two runs therefore compare two sets of ten dies, which cannot tell
whether the capacitors change the drift. The worst of the ten (seed 10, 0.95 mV, most of it between 27 and
70 C) belongs to a die that did not exist before.
