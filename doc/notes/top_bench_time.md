# Top bench run time

The top bench trims the die in one ngspice session and then answers the 16 challenges in two transients
driven by the controller's own output sequence, which run side by side (section 7). A run takes about 4
minutes at tt against the 5 minute budget: the session about 30 s, each transient about 3 minutes.
Sections 1 to 5 describe the co-simulated bench that came before, whose single transient took 12 to 13
minutes at first and 6 minutes at the end.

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

## 6. Accuracy of the step after the first vote

The figure that limits every setting is dv_shift, the change of V(A) - V(B) before the later votes of a
challenge from its value before the first. One challenge (the 14th of the fixed list, dV near -9.3 mV) was
run alone on the die of tt seed 2 (code 33, extracted core) with the controller's outputs as PWL sources
and no XSPICE device, so that the time-step tolerance takes the value set. Three or four runs went side by
side, so the times compare only roughly. The PWL decks of this table close only the challenge's cells from
0.9 us, without the 16 cycles of every cell closed that the controller gives first, so they compare with
each other and not with the bench's figures.

| Deck                                  | Accepted / rejected points | Iterations | Analysis | Step to vote 2 | Step to vote 7 |
|---------------------------------------|---------------------------:|-----------:|---------:|---------------:|---------------:|
| co-simulated, as committed (trtol 1)  | 1180 / 386                 | 7052       | 25.7 s   | -28.86 uV      | -20.54 uV      |
| PWL, gear, reltol 1e-3, trtol 1       | 1151 / 372                 | 6349       | 22.6 s   | -29.60 uV      | -21.74 uV      |
| PWL, gear, reltol 1e-3, trtol 2       | 904 / 244                  | 5389       | 18.0 s   | -32.42 uV      | -24.11 uV      |
| PWL, gear, reltol 1e-3, trtol 3       | 773 / 176                  | 4410       | 15.2 s   | -34.39 uV      | -26.24 uV      |
| PWL, gear, reltol 1e-3, trtol 7       | 590 / 92                   | 3332       | 11.9 s   | -41.95 uV      | -34.19 uV      |
| PWL, gear, reltol 1e-3, trtol 0.3     | 1665 / 554                 | 8091       | 28.5 s   | -27.40 uV      | -20.15 uV      |
| PWL, gear, reltol 1e-4, trtol 1       | 2332 / 784                 | 12995      | 42.8 s   | -26.16 uV      | -18.67 uV      |
| PWL, trap, reltol 1e-4, trtol 1       | 1766 / 589                 | 10496      | 35.4 s   | -25.43 uV      | -18.05 uV      |
| PWL, trap, reltol 1e-3, trtol 1       | 819 / 227                  | 4850       | 16.2 s   | -17.08 uV      | -9.18 uV       |
| PWL, trap, reltol 1e-3, trtol 7       | 506 / 38                   | 2787       | 9.1 s    | +14.69 uV      | +19.93 uV      |

Every run decided 0000000. The step converges from above as the tolerances tighten, to about 26 uV, so the
bench's setting (reltol 1e-3, trtol 1) reads it 3 to 4 uV high, on the safe side of the row. Every looser
setting reads it higher still, by up to 13 uV, and the trapezoidal rule at reltol 1e-3 moves V(A) - V(B)
itself by 10 to 38 uV before the first vote. No looser setting was therefore taken.

## 7. Controller replayed in three passes

The controller's outputs to the macro (SEL, CMP_CLK, TRIM, CAL, SLEEP) follow its own sequence and never
depend on CMP, so the top bench no longer co-simulates. The controller and its stimulus sequencer run in
Icarus alone (tb/digital/burrid_replay.sv) and write every output change. ngspice then answers the
challenges with PWL sources that copy the bridges of the co-simulation (each edge 1 ns long, starting 1 ns
after the change) and sets trtol 1, the value that XSPICE forced. CMP is taken at half of VDDD, 1 ns later,
and played back into the controller in Icarus, which prints RESP and the seven votes. The second Icarus
pass must write exactly the output events of the first, or the run fails. tests/replay.test covers the
event reader, the PWL sources, the crossings and the replay module.

Without XSPICE the transient needs about 10% fewer Newton iterations, because the event-driven devices
cost extra iterations at each event (section 6, first two rows). The 16 challenges also run as two segments
side by side, challenges 0 to 7 and 7 to 15, and the second segment does not judge challenge 7 again. It
answers it so that challenge 8 follows a challenge's votes, as in one run. In two runs at ss_hot seed 1
with VDDD at 1.2 V, one with the second segment started at challenge 8 from reset and one started at
challenge 7, challenge 8 read the same dV before its first vote and a step of 40 and 38 uV after it. In
every run of the table below, the two segments read the same dV for challenge 7 before its first vote to
0.1 uV. VTRIM - VMID before each challenge stayed at the same value to 10 nV in both segments (ss_hot seed 1
with VDDD at 1.2 V, by hand on that run's decks with the DAC's outputs saved), so the DAC holds no memory
of the decisions. The differences left against one run are of the size of section 6's integration error,
which depends on the history of the time step.

The table below compares the replayed bench (runs `build/sim/warm_C`, the bench of commit ddf3bf8,
`signoff sim signoff/burrid.toml top --corner C --samples 2 -j 1 --at
vddd=V`, V the corner's own VDDD: 1.2 V at tt, 1.08 V at ss_hot and ss_cold, 1.32 V at ff_hot) with the
co-simulated one on the same dies (the CI run of a405d90, eight runs side by side). The replayed runs went
with two to six other ngspice runs on the machine. Both are extracted.

| Corner, seed | Code | Judged, wrong | dv_shift, co-simulated / replayed | idd_ua, co-simulated / replayed | Wall time, co-simulated / replayed |
|--------------|-----:|--------------:|----------------------------------:|--------------------------------:|-----------------------------------:|
| tt, 1        | 31   | 14, 0         | 26.38 / 27.37 uV                  | 8.6833 / 8.6864                 | 386 s / 226 s                      |
| tt, 2        | 33   | 9, 0          | 26.94 / 28.19 uV                  | 8.6255 / 8.6286                 | 392 s / 236 s                      |
| ss_hot, 1    | 31   | 14, 0         | 34.93 / 37.26 uV                  | 6.6285 / 6.6309                 | 446 s / 302 s                      |
| ss_hot, 2    | 33   | 10, 0         | 34.44 / 37.14 uV                  | 6.5745 / 6.5771                 | 437 s / 271 s                      |
| ss_cold, 1   | 31   | 15, 0         | 44.10 / 45.10 uV                  | 5.9106 / 5.9128                 | 421 s / 260 s                      |
| ss_cold, 2   | 33   | 10, 0         | 46.84 / 47.57 uV                  | 5.8475 / 5.8501                 | 726 s / 255 s                      |
| ff_hot, 1    | 31   | 14, 0         | 2.17 / 2.35 uV                    | 38.8821 / 38.8862               | 400 s / 256 s                      |
| ff_hot, 2    | 33   | 9, 0          | 1.86 / 1.91 uV                    | 38.8798 / 38.8839               | 425 s / 265 s                      |

The wall time is trim_s plus run_s. The co-simulated ss_cold seed 2 run stopped on a too small time step
and ran again at a 50 ns largest step; no replayed run did. The decisions and codes are the same, every
dV before every vote agrees within 4 uV, each challenge's step after its first vote within 2 uV (as
printed, to 1 uV), and the current within 0.05%. dv_shift reads 0.05 to 2.7 uV higher replayed, within the
3 to 4 uV by which the setting itself reads it high (section 6); the co-simulation's clock put a breakpoint
on every bench clock edge, which the replayed deck does not have. Alone on the machine, the co-simulated
tt runs of a405d90 took 409 and 392 s (run `build/sim/top_alone`).

## 8. Run time in CI

In CI, eight benches run at once. The table below gives the two CI runs of the replayed bench (clean
clones, empty HOME, every figure the same to the printed digit) against the last CI run of the
co-simulated one.

| CI run                                      | Wall time     | CPU time       | Top run, trim session plus transients |
|---------------------------------------------|--------------:|---------------:|--------------------------------------:|
| a405d90, co-simulated, one transient        | 24 min 34 s   | 133.3 minutes  | 386 to 749 s                          |
| 8293648, replayed, segments side by side    | 27 min 5 s    | 175.8 minutes  | 576 to 662 s                          |
| 9e099f3, replayed, segments one by one      | 36 min 57 s   | 195.7 minutes  | 674 to 1089 s                         |

The machine was slower during the two later runs. After them, the one-challenge decks of section 6 took
33.5 s (co-simulated) and 32.7 s (PWL, trtol 1) of analysis side by side, against 25.7 and 22.6 s when
that table was made, and the first segment of tt seed 2 (8 challenges) took 254.6 s of analysis alone, where both segments
side by side had taken 200 s (run `build/sim/warm_tt`). The times of different hours therefore do not compare, and how much
of the CPU time the replay itself adds in CI is not known. Side by side, the two segments of a top run give
sixteen ngspice runs on eight cores for the first ten minutes; one by one, the last two top runs to start
took their two segments in turn and set the wall time, so the segments stay side by side.

After the last of these CI runs (79592b5), the bench ran alone at tt on the same slow machine: 294 s for
seed 2 and 331 s for seed 1 (trim_s plus run_s, run `build/sim/final_top_tt`), against 226 to 236 s an
hour and a half earlier next to other runs. The 5 minute budget is met on the faster machine only (pending
key runtime-top).

## 9. The CI run of 00d88fe and four segments

In the CI run of 00d88fe the spec check took 3590 s. The run folders' times give its course: the model
bench's 120 runs ended 42.5 minutes into the check, and the top bench's runs at ss_hot, ss_cold and
ff_hot started between 39.8 and 41.7 minutes, when the model runs left workers free. They took 9.3 to
15.9 minutes each (trim_s plus run_s 558 to 957 s, the longest ss_cold seed 1), and the two runs of the
row function_ss_cold_vddd, which the row order puts after every other top run, started at 48.3 minutes
and ended last, at 59.8 minutes. The check's last 17 minutes are therefore set by the top bench's run
time, not by the CPU time.

The bench was then changed in a clone of b7c0a66 to play the 16 challenges as four
segments side by side, each segment after the first answering the challenge before its own again, as
the second of two segments does. The table below compares it with the CI run on the same dies at
ss_cold, where the same command also runs the two dies of function_ss_cold_vddd (`signoff sim
signoff/burrid.toml top --corner ss_cold --samples 2 -j 2`, eight ngspice runs on eight cores, extracted).

| Seed | Segments | dv_shift | judged, wrong | idd_ua | run_s |
|-----:|---------:|---------:|--------------:|-------:|------:|
| 1    | 2 (CI)   | 37.83 uV | 15, 0         | 6.948  | 901 s |
| 1    | 4        | 37.83 uV | 15, 0         | 6.9487 | 334 s |
| 2    | 2 (CI)   | 39.23 uV | 10, 0         | 6.8388 | 556 s |
| 2    | 4        | 39.31 uV | 10, 0         | 6.8386 | 186 s |
| 1, VDDD 1.32 V | 2 (CI) | 38.21 uV | 15, 0  | 6.948  | 594 s |
| 1, VDDD 1.32 V | 4      | 38.21 uV | 15, 0  | 6.9488 | 327 s |
| 2, VDDD 1.32 V | 2 (CI) | 40.5 uV  | 10, 0  | 6.839  | 384 s |
| 2, VDDD 1.32 V | 4      | 40.49 uV | 10, 0  | 6.8387 | 196 s |

The shared challenges read the same dV in both segments within 0.04 uV. The run times are not measured
under the same load, since the CI run shared the machine with the rest of the check. Four segments
answer 19 challenges in place of 17, so the CPU time of the transients grows by about 12%, but each run
ends in about half the wall time where cores are free, as they are in the check's last minutes. The
change was first tried in a clone, as above, and is now the bench's (`tcl/top_bench.tcl`, one plan and
judge loop for any number of segments, each shared challenge checked as before). At tt the same command
(`--corner tt`) gave the CI run's dv_shift (32.62 and 26.96 uV), judged bits (14 and 9) and no wrong bit,
idd_ua 9.7325 and 9.6298 against 9.7318 and 9.6297, and 214 and 216 s a run (trim_s plus run_s)
against 431 and 434 s in CI.

In the CI run of ae4c0cb, with four segments, the spec check took 3471 s against 3590 s and the whole run
61 min 54 s and 460.4 CPU-minutes. The top runs at ss_hot, ss_cold and ff_hot took 582 to 866 s (trim_s
plus run_s) against 558 to 957 s, because the six of them ran 24 ngspice processes at once on eight
cores while the model bench's last runs and the other benches shared the machine, so each run gained far
less than it did with the cores free. The two runs of function_ss_cold_vddd again waited for a free worker,
from 49.5 minutes, and ended the check at 57.8 minutes after 369 and 497 s. Every figure of the bench was
that of the CI run of 00d88fe except dv_shift at ss_cold seed 2 (39.31 uV against 39.23) and idd_ua in the
fourth digit. What sets the check's end is now the order of the rows, which starts those two runs last,
together with the contention of the top runs, so more segments would not shorten it further.
