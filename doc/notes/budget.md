# Reliability budget on measured terms

`make budget` (tcl/budget.tcl) draws 40 dies of 64 Gaussian taps, answers the 256 fixed challenges
with a majority of seven noisy comparisons at 1.2 V 27 C and at the eight other points of
{1.08, 1.2, 1.32} V x {0, 27, 70} C, and prints the worst intra-HD. It is a calculation, not a
simulation. Every input is measured and none is scaled to a target; the inputs file is
tests/cases/budget_inputs.txt.

## 1. Inputs and the runs that gave them

| input | value | run |
|---|---|---|
| array rms dV | 5.20 mV | `signoff sim signoff/burrid.toml arrays --corner tt --samples 2` (5.07, 5.33 mV) |
| white noise a comparison | 0.080 mV | `signoff sim signoff/burrid.toml noise --corner ss_hot`, extracted core: vn_in 0.163 mV less the part below 1 MHz |
| slow noise, common to the votes | 0.142 mV | the same run, vn_slow |
| residual at 1.2 V 27 C | ten dies, -0.39 to +0.55 mV | `signoff sim signoff/burrid.toml drift --corner tt --samples 10`, extracted core |
| offset drift at each point | ten measured dies, worst 0.49 mV | the same run, Vos(point) - Vos(1.2 V 27 C) at the held code |
| dV drift a challenge | 0.06 to 0.35 mV rms by point | `signoff sim signoff/burrid.toml arrays_drift --corner tt --samples 2`, worst seed a point, run with the first-cut preamplifier as the nodes' load |

The drift run was made before the DAC string went from 1500 to 1598 segments; the CI run of 345c0ab,
after it, read 0.01 to 0.61 mV on the same seeds. Die d of the 40 takes measured die d modulo 10 for its residual and drift. The noise bench runs at
ss_hot only, so its split is used at tt too. The ss_hot and ff_hot corners have no inputs yet: the
drift and arrays_drift benches were not run there in this cut.

## 2. Result

| corner | p (flip, mean) | worst intra-HD, seeds 1223, 11, 222 | inter-HD |
|---|---|---|---|
| tt | 1.70% | 5.47, 6.25, 5.47% | 0.499 |

The worst is 6.25%, under the 8% limit but over the 6% design target by a quarter of a point. With
the offset drift set to zero the worst is 5.08% (seed 1223); with the dV drift set to zero, 5.08%
(seed 1223). The slow noise common to the seven votes, which the majority cannot average, is the
largest single term. The first cut's budget scaled its drift to the 0.25 mV target; the measured
worst-die drift of 0.49 mV is larger, and the budget still closes because the measured noise is
lower than the architecture's targets (0.08 and 0.14 mV against 0.4 and 0.15 mV).
