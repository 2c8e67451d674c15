# Bench failures met while bringing the benches up

Each was a fault of a bench, not of the circuit; each run named is `signoff sim signoff/burrid.toml BENCH
--corner C` on the schematic.

**Sleep deck read no figure.** `.meas` lines outside the control section gave results that the control
section's `let` could not see ("vector ivdda is not available"). Fix: the measures run in the control
section after `run` (tb/sleep.sp).

**Noise deck stopped at parsing.** `.csparam tkel={temper + 273.15}` failed: `temper` is not a parameter.
Fix: a behavioural source `btk tkel 0 v = temper + 273.15`, read after an operating point (tb/noise.sp).

**The top bench took 2 s per simulated microsecond.** With an analog clock source (1 ns edges, through 1
kOhm into an adc_bridge) every clock edge was a breakpoint, and at reltol 1e-4 each comparison took about
70 time points. Fix: the controller's clock comes from a digital oscillator (d_osc), which only the logic
sees, the largest step is 100 ns, and the top bench's decks use reltol 1e-3 (it judges dV against 1.5 mV):
in hand copies of the bench's deck at tt, the first 4 us took 32 s with the analog clock and 2 ns steps and
7.6 s with d_osc and 50 ns steps, and a whole 16.5 us trim evaluation took 57 s at reltol 1e-4 and 31 s at
1e-3.

**Shim messages inside result lines.** d_cosim's "time reversal in Icarus Shim VPI" goes to stderr,
unbuffered; with stdout and stderr in one file it once landed inside a `BURRID k=...` line, which the
measurement then refused (top, tt and ss_cold with VDDD 1.32 V). Fix: ngspice's stdout and stderr go to
separate files; the messages are counted (cosim_time_reversals). They are benign here: Icarus waits for
ngspice to catch up after a rejected step, and CMP is sampled 100 ns after the latch decides. The top
bench no longer co-simulates (doc/notes/top_bench_time.md, section 7), so the shim is gone from it.

**Timestep too small.** One trim evaluation at ss_cold with VDDD 1.32 V stopped at the end of a comparison
(first CI run). The same deck ran through with a 50 ns largest step, or with other gmin and charge
tolerances. Fix: the top bench runs such a transient again with the largest step halved, up to twice, and
counts it. In the CI run that the README names it ran one trim evaluation at ss_cold (seed 1) again twice,
at 50 ns and then 25 ns (sim_retries = 2); no other run needed it. Since the top bench drives SEL without
kit buffers its seeds hold other dies, and ss_cold seed 2 runs its challenge transient again once at
50 ns in every CI run (734ce6e, 34bbc28 and d809abf), which adds about 6 minutes to that run. Its figures
are those of the finished second run. The cause of the too small step has not been looked into.
