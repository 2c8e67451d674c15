# Top bench run time

The top bench trims the die in one ngspice session and then runs the 16 challenges as one co-simulated
transient. The session costs about a minute. The transient costs 12 to 13 minutes at tt, which is what keeps
the bench over its 5 minute budget.

## 1. Where the time goes

One challenge of the top deck was run alone (tt, no mismatch, `ngspice -b` on the deck that
`tcl/top_bench.tcl` writes, 17 us, `rusage`). The table gives the figures of that run.

| Figure                          | Value   |
|---------------------------------|---------|
| Accepted time points            | 1227    |
| Time points in the seven votes  | 956     |
| Newton iterations a time point  | 4.3     |
| Analysis time                   | 55.4 s  |
| Share in device evaluation      | 86%     |

The deck holds about 1170 devices: 287 in the trim DAC, 322 in the arrays, 142 in the core, 126 in the level
shifters and 296 in the kit buffers that stand for the controller's drivers. Each vote takes about 134 time
points, about 50 at the rising edge of CMP_CLK and 66 at the falling one, where the step restarts from a few
picoseconds and grows by about 1.25 a point.

## 2. Options tried

Each variant below ran the same one-challenge deck with four runs side by side, so the times compare only
within the table.

| Variant                              | Points | Time   | Votes   |
|--------------------------------------|-------:|-------:|---------|
| As committed (gear, reltol 1e-3)     | 1237   | 70.7 s | 1111111 |
| trtol 14 or 50                       | 1227   | 68-72 s| 1111111 |
| abstol 1e-10, vntol 1e-5             | 1224   | 77.2 s | 1111111 |
| method trap                          | 886    | 59.4 s | 1111111 |
| reltol 2e-3                          | 954    | 51.1 s | 1111111 |
| reltol 2e-3, method trap             | 738    | 49.1 s | 1111111 |

The time-step tolerance had no effect because ngspice overrides it in this deck (section 4). The trapezoidal
rule and a coarser reltol save up to 30%, but V(A) - V(B) before a vote then moves by 10 to 15 uV, which is
a quarter of the dv_shift row's 50 uV. Neither was taken. Moving the trim from eight co-simulated reads into
the session cut the trim from 348-715 s (CI run of 0d3e06b) to 58-74 s.

## 3. Steps at the clock edges

The same one-challenge deck was run again on the core with the kickback capacitors (tt, mismatch seed 1,
`ngspice -b`, alone, 62 s of analysis). It took 1580 time points, of which 1199 were accepted and 366
rejected, with 7184 Newton iterations. At the rising edge of CMP_CLK the step falls to 40 to 200 ps for
about 5 ns while the latch regenerates and the output latch and the receiver switch; at the falling edge it
falls to 4 ps after the breakpoint and stays at 30 to 150 ps for about 5 ns while the latch resets. These are
the edges of the circuit's own nodes, so the steps are set by the integration error there (at a trtol of
1, section 4), not by the breakpoints alone. With `.option itl4=40` (ten Newton iterations a step by default) the run gave exactly the
same points, rejections and iterations, so no step is rejected for want of convergence.

## 4. Time-step tolerance under XSPICE

The log of every challenge run holds the line "Reducing trtol to 1 for xspice 'A' devices". ngspice sets
trtol to 1 for the whole circuit whenever the deck holds an XSPICE device (the bridges and d_cosim here),
unless the control variable `xtrtol` is set, so the `.option trtol` values of section 2 never took effect.
The trim session and the other benches, which hold no XSPICE device, run at ngspice's default of 7.

The one-challenge deck of section 3 (tt, seed 1, extracted core) was run twice side by side, as it is and with
`set xtrtol=7` before the transient. The table gives both runs.

| Variant           | Points | Rejected | Iterations | Analysis | dV before votes 2 to 7, change |
|-------------------|-------:|---------:|-----------:|---------:|--------------------------------|
| trtol 1 (as is)   | 1580   | 366      | 6635       | 42.9 s   | -                              |
| xtrtol 7          | 780    | 141      | 4577       | 30.1 s   | up to 11.4 uV                  |

Both runs decided 1111111. With xtrtol 7 the change of V(A) - V(B) from vote 1 to vote 2 read 49.9 uV
against 42.6 uV, so that figure moves by 7 uV next to a 50 uV row. The option was not taken.

## 5. Drivers and solver

Two changes that move no figure of a die were tried on the one-challenge deck (tt, seed 1, extracted core),
run side by side with other work on the machine, so the times compare only within a pair.

| Change                                      | Time, before / after     | Largest dV difference | Current, before / after |
|---------------------------------------------|-------------------------:|----------------------:|------------------------:|
| SEL driven from the bridges, no kit buffers | 39.8 s / 29.7 s analysis | 0.55 uV               | 8.6821 / 8.6814 uA      |
| KLU in place of Sparse 1.3                  | 35.6 s / 29.8 s CPU      | 0.54 uV               | 8.6814 / 8.6818 uA      |

The SEL change was taken. KLU was dropped: in the 16-challenge runs of tt seed 1 and ss_hot seed 1
(`signoff sim signoff/burrid.toml top --corner C --samples 2 -j 2`, with KLU) the transient stopped with
"Timestep too small" and ran again at a 50 ns largest step. The same deck of tt seed 1 stopped at
203.6 us with KLU and ran to its end with Sparse 1.3 (398 s, next to three other ngspice runs).

The 64 SEL lines change once a challenge, and a kit buffer's output sits at its rail between changes, so
the bridge's VDDD level with a 1 ns edge gives the arrays the same gate drive. The CMP_CLK, TRIM, CAL and
SLEEP drivers and the CMP receiver keep their kit buffers. Removing the buffers changes the order in which
the instances draw mismatch, so a seed gives another die than before. The buffer comparison was therefore
made on a deck that keeps the 64 buffers but places them after the macro, which gives the macro the same
draws as the deck without them. The trim session drives SEL from its sources in the same way, so the
session and the challenge run still hold the same die.

## 6. Open

In the CI run of 34bbc28, with eight runs side by side, the trim session took 27 to 32 s and the
16-challenge transient 411 to 476 s a run; one ss_cold run stopped on a too small time step and ran
again at a 50 ns largest step (819 s), and ss_cold seed 1 with VDDD at 1.32 V took 768 s. The bench stays
over its 5 minute budget (pending key runtime-top). What remains is about 910 devices of the macro's own,
about 4.2 Newton iterations a time point, and the time points at the clock edges under a trtol that
XSPICE holds at 1.
