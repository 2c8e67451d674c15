# Reliability budget on measured terms

`make budget` (tcl/budget.tcl) draws 40 dies of 64 Gaussian taps, answers the 256 fixed challenges
with a majority of seven noisy comparisons at 1.2 V 27 C and at the eight other points of
{1.08, 1.2, 1.32} V x {0, 27, 70} C, and prints the worst intra-HD. It is a calculation, not a
simulation. Every input is measured and none is scaled to a target; the inputs file is
tests/cases/budget_inputs.txt.

## 1. Inputs and the runs that gave them

The inputs are taken from the CI run of commit 34bbc28 (clean clone, extracted comparator core with the
kickback capacitors, the other blocks as schematics). The table lists each input with its source.

| input | value | run |
|---|---|---|
| array rms dV | 4.73 mV | arrays bench, tt, mean of 40 seeds |
| white noise a comparison | 0.057 mV | noise bench, ss_hot: vn_in 0.1456 mV less the part below 1 MHz |
| slow noise, common to the votes | 0.134 mV | the same run, vn_slow |
| residual at 1.2 V 27 C | ten dies, -0.45 to +0.51 mV | drift bench, tt, 10 seeds |
| offset drift at each point | ten measured dies, worst 0.95 mV (seed 10, 1.32 V 70 C) | the same run, Vos(point) - Vos(1.2 V 27 C) at the held code |
| dV drift a challenge | 0.05 to 0.30 mV rms by point | arrays_drift bench, tt, 2 seeds, worst seed a point |

Die d of the 40 takes measured die d modulo 10 for its residual and drift, so four of the 40 carry the
worst measured drift. The noise bench runs at ss_hot only, so its split is used at tt too. The ss_hot and
ff_hot corners have no inputs yet: the drift bench is not run there in CI.

## 2. Result

The following table gives the worst intra-HD for three seeds of the calculation, with the inputs of
section 1, with two of them set to zero, and with the drift measured before the kickback capacitors.

| case | p (flip, mean) | worst intra-HD, seeds 1223, 11, 222 | inter-HD |
|---|---|---|---|
| measured inputs | 1.76% | 10.16, 10.94, 10.55% | 0.498 |
| offset drift set to zero | 1.43% | 4.69, 5.47, 5.86% | 0.498 |
| dV drift set to zero | 1.47% | 9.38, 11.33, 10.16% | 0.498 |
| drift of ten dies before the capacitors | 1.74% | 7.42, 8.20, 8.98% | 0.499 |

The worst is 10.94%, over the specification's 8% limit and the 6% design target. The offset drift is the
term that sets it. The die that carries seed 10's drift (0.95 mV at 1.32 V 70 C) loses bits whose |dV| is
under about that shift, which is about 8% of a die's challenges at an array sigma of 4.7 mV. With the ten
dies measured before the capacitors (seeds 1 to 10 of that circuit, which are other dies, doc/notes/mismatch_draws.md)
the worst is 8.98%, so ten dies do not pin the worst of 40 well.

The previous version of this note gave 5.47 to 6.25%, from an older drift run (worst 0.49 mV), the noise
before the capacitors (0.080 and 0.142 mV) and an array sigma of 5.20 mV taken from two seeds. The array
sigma of 40 seeds and the larger drift account for the change. The 40 dies of the arrays bench changed
when its SEL buffers left the deck (doc/notes/bench_buffer_pins.md); the former 40 read 4.95 mV.

The run before the capacitors was `signoff sim signoff/burrid.toml drift --corner tt --samples 10 -j 8` on
an export of commit 4b45ab5. It read 0.36, 0.23, 0.61, 0.09, 0.34, 0.11, 0.01, 0.17, 0.25 and 0.21 mV for
seeds 1 to 10, against 0.26, 0.15, 0.09, 0.15, 0.15, 0.48, 0.13, 0.10, 0.07 and 0.95 mV with the
capacitors (CI runs of 734ce6e and 34bbc28). The capacitors' own mismatch draws re-deal the dies, so the
two lists are two samples of ten, not the same dies twice.

## 3. Open

The budget does not close while the worst-die drift is near 1 mV. The drift row (at most 0.25 mV) is
the measure of that, and it is pending after three recorded attempts (doc/notes/latch_drift.md).
