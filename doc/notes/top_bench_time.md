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

The time-step tolerance has no effect, so the steps are not limited by the truncation error. The trapezoidal
rule and a coarser reltol save up to 30%, but V(A) - V(B) before a vote then moves by 10 to 15 uV, which is
a quarter of the dv_shift row's 50 uV. Neither was taken. Moving the trim from eight co-simulated reads into
the session cut the trim from 348-715 s (CI run of 0d3e06b) to 58-74 s.

## 3. Steps at the clock edges

The same one-challenge deck was run again on the core with the kickback capacitors (tt, mismatch seed 1,
`ngspice -b`, alone, 62 s of analysis). It took 1580 time points, of which 1199 were accepted and 366
rejected, with 7184 Newton iterations. At the rising edge of CMP_CLK the step falls to 40 to 200 ps for
about 5 ns while the latch regenerates and the output latch and the receiver switch; at the falling edge it
falls to 4 ps after the breakpoint and stays at 30 to 150 ps for about 5 ns while the latch resets. These are
the edges of the circuit's own nodes, so the steps are set by the integration error there, not by the
breakpoints alone. With `.option itl4=40` (ten Newton iterations a step by default) the run gave exactly the
same points, rejections and iterations, so no step is rejected for want of convergence.

## 4. Open

The bench stays over its budget (pending key runtime-top). The remaining costs are the device count, which
is the macro's own apart from the driver buffers, and the time points at the clock edges.
