# Reliability budget on measured terms

The budget calculation was retired once the model bench measured 40 dies a corner (section 5). The
sections before that describe it as it ran. `make budget` (tcl/budget.tcl) drew 40 dies of 64 Gaussian
taps, answered the 256 fixed challenges with a majority of seven noisy comparisons at 1.2 V 27 C and at
the eight other points of {1.08, 1.2, 1.32} V x {0, 27, 70} C, and printed the worst intra-HD. It was a calculation, not a
simulation. Every input was measured and none was scaled to a target; the inputs file was
tests/cases/budget_inputs.txt.

## 1. Inputs and the runs that gave them

The inputs come from the CI runs of commits 34bbc28 and 8293648 (clean clones, extracted comparator core
with the kickback capacitors, the other blocks as schematics). The arrays, noise and arrays_drift benches
gave the same figures in both runs. The table lists each input with its source.

| input | value | run |
|---|---|---|
| array rms dV | 4.73 mV | arrays bench, tt, mean of 40 seeds (CI 34bbc28) |
| white noise a comparison | 0.057 mV | noise bench, ss_hot: vn_in 0.1456 mV less the part below 1 MHz (CI 34bbc28) |
| slow noise, common to the votes | 0.134 mV | the same run, vn_slow |
| residual at 1.2 V 27 C | ten dies, -0.49 to +0.43 mV | drift bench, tt, 10 seeds (CI 8293648) |
| offset drift at each point | ten measured dies, worst 0.47 mV (seed 1, 1.32 V 70 C) | the same run, Vos(point) - Vos(1.2 V 27 C) at the held code |
| dV drift a challenge | 0.05 to 0.30 mV rms by point | arrays_drift bench, tt, 2 seeds, worst seed a point (CI 34bbc28) |

Die d of the 40 takes measured die d modulo 10 for its residual and drift, so four of the 40 carry the
worst measured drift. The noise bench runs at ss_hot only, so its split is used at tt too. The ss_hot and
ff_hot corners have no inputs yet: the drift bench runs there on two seeds only (stretch row drift_hot).

## 2. Result

The following table gives the worst intra-HD for three seeds of the calculation, with the inputs of
section 1, with two of them set to zero, and with the drift of the CI run of 34bbc28.

| case | p (flip, mean) | worst intra-HD, seeds 1223, 11, 222 | inter-HD |
|---|---|---|---|
| measured inputs | 1.62% | 5.86, 7.03, 7.42% | 0.501 |
| offset drift set to zero | 1.45% | 4.69, 4.69, 4.69% | 0.501 |
| dV drift set to zero | 1.37% | 4.69, 6.64, 6.64% | 0.501 |
| drift of the CI run of 34bbc28 | 1.76% | 10.16, 10.94, 10.55% | 0.498 |

The worst is 7.42%, under the specification's 8% limit and over the 6% design target by 1.4 points. The
offset drift sets it, and the dV drift of the arrays adds to it. The worst four of the 40 dies carry seed
1's drift (0.47 mV at 1.32 V 70 C) and lose the bits whose |dV| is under about that shift. The drift
bench's deck was reordered in commit 84e02e2 (doc/notes/offset_benches.md, section 10), which re-dealt
its dies, so the ten dies of 34bbc28 (worst 0.95 mV, seed 10) and of 8293648 (worst 0.47 mV) are two
samples of ten, not the same dies twice. They give 10.94% and 7.42%, so ten dies do not pin the worst of
40 well. The model bench of the next work item, with 40 dies at three corners, is the measure.

The run before the capacitors was `signoff sim signoff/burrid.toml drift --corner tt --samples 10 -j 8` on
an export of commit 4b45ab5. It read 0.36, 0.23, 0.61, 0.09, 0.34, 0.11, 0.01, 0.17, 0.25 and 0.21 mV for
seeds 1 to 10 and gave 7.42 to 8.98%. The CI run of 8293648 read 0.47, 0.09, 0.44, 0.18, 0.11, 0.12, 0.44,
0.19, 0.20 and 0.26 mV. The previous version of this note gave 5.47 to 6.25%, from an older drift run, the
noise before the capacitors and an array sigma of 5.20 mV taken from two seeds.

## 3. Open (as written before the model)

The budget does not reach the 6% design target while the worst-die drift is near 0.5 mV. The drift row
(at most 0.25 mV) is the measure of that, and it is pending after three recorded attempts
(doc/notes/latch_drift.md).

## 4. The budget against the model

The model bench measures every term of the budget on the die itself (cells, offset at the held code at
each point, noise) and answers the same 256 challenges, on 40 dies a corner (CI run of a4d4372, model,
extracted core). The following table sets its figures beside the budget's of section 2.

| figure | budget (tt) | model, tt | model, ss_hot | model, ff_hot |
|---|---|---|---|---|
| worst intra-HD of 40 dies | 5.86 to 7.42% | 11.33% (seed 38) | 3.91% | 16.41% (seed 38) |
| median die's intra-HD | - | 2.73% | 1.95% | 3.91% |
| dies over 8% | 0 | 1 | 0 | 5 |
| worst offset drift | 0.47 mV (ten dies, four of the 40 copies) | 0.695 mV (17 of 40 over 0.25 mV) | 0.325 mV | 1.4225 mV |
| inter-HD, mean | 0.501 | 0.4940 | 0.4965 | 0.4958 |

The worst intra-HD at tt differs by 3.9 points or more from the budget. Two reasons, both read from the
run's per-die figures:

- The budget's 40 dies are ten measured dies repeated (design review E2), so its worst drift is 0.47 mV;
  the model's 40 measured dies reach 0.695 mV (seed 38), and that die is the one at 11.33%.
- The loss for a given drift depends on the die's own dV near zero, which the budget draws as Gaussian
  taps: at tt the die with the second largest drift (0.6675 mV) reads 1.95%, and seed 1 (0.4725 mV)
  reads 5.47%. At ff_hot the five dies over 8% drift by 0.86 to 1.42 mV (median die 0.465 mV).

The inter-HD agrees within 0.007. The budget has no ss_hot or ff_hot inputs, so there is nothing to set
beside those columns. The model is the measure from now on; `make budget` still repeats ten dies (E2 is
open until it reads the model bench's per-die offsets or is retired).

## 5. Retired

The calculation, its inputs file and its tests were removed (tcl/budget.tcl, tests/budget.test and
tests/cases/budget_inputs.txt; the last commit that holds them is 26966ae). Its 40 dies were ten measured
dies repeated (design review E2), and the model bench now measures each of its 40 dies a corner on the die
itself, with every term the budget took from other benches. The rows intra_hd and drift read the model
bench, and no calculation stands beside them.
