# Reliability budget (intra-HD and inter-HD from the block targets)

This is a calculation from block targets, not a simulation: no circuit, netlist or model ran. It
uses the row's own statistic (worst of 40 dies, each the worst of 8 (V, T) points, each a count
over the 256 fixed challenges) to check the targets of "Burrid: architecture", section Budgets that
close the reliability chain, and the design review's finding R3. The model bench replaces it once
the model exists.

## Command

    make -f tcl/Makefile.inc budget      (the same as: tclsh tcl/budget.tcl tests/cases/challenges.txt)

Tcl 8.6.16, fixed seeds, about 21 s on one core.

## What it draws (all in mV)

- Die: 64 cell taps, independent Gaussian, sigma_cell 7 each, fixed over V and T (the tap rests on
  threshold mismatch). dV of a challenge = mean of its four A taps - mean of its four B taps.
- Trim: residual offset at 1.2 V 27 C uniform within +-0.6 (half the 1.2 mV central step).
- Drift at the 8 other points of {1.08, 1.2, 1.32} V x {0, 27, 70} C, per die:
  `d = -(pair + loads + latch)(V/1.2 - 1) + latch (A27/A(T) - 1) + loads ((T + 273.15)/300.15 - 1)`,
  with A(0)/A27 = 1.17 and A(70)/A27 = 0.79, and the raw offset parts Gaussian per die with sigma
  pair 1.0, loads 0.2, latch 0.3. The first term is a VDDA-fed DAC string, whose correction (equal
  and opposite to the raw offset) scales with the supply; the second, the latch share referred
  through the preamp gain; the third, the load mismatch scaling with n Ut. The pair does not drift.
  This shape is scaled by one factor for all dies so that the worst |d| over 40 dies x 8 points
  equals the worst-die target (0.25 base, 0.5 in one alternative).
- Noise: slow noise common to the 7 votes, Gaussian per challenge and point, 0.15; white noise per
  vote 0.4; the bit is the majority of 7 comparisons of dV + residual + d + slow + white > 0. The
  reference response at 1.2 V 27 C has its own noise draws and no drift; flips from noise in the
  reference count, as they do in the row.
- Inter-HD: each die against a partner die with its own taps, residual and noise, at 1.2 V 27 C.
- Tcl's rand() seeded with 1223 each run, die parameters drawn first, so the alternatives see the
  same dice (common random numbers). Four more seeds show the spread of the worst-of-320 figure.

## Output

```
Burrid budget: a calculation from the block targets, not a simulation (tcl/budget.tcl)
40 dies x 8 (V, T) points x 256 challenges of tests/cases/challenges.txt, majority of 7, seed 1223
budget               sigma_mV      p_%   p_wpt_% worst_HD_%  inter_HD  drift_mV worst at (die V T)
base (targets)           4.93     2.11      2.25       5.08     0.515      0.25 1 1.08 70
white 0.6 mV             4.93     2.78      2.87       6.64     0.514      0.25 1 1.08 70
drift 0.5 mV             4.93     2.21      2.50       6.25     0.515      0.50 1 1.08 70
sigma_cell 5 mV          3.52     2.85      2.99       5.86     0.514      0.25 0 1.08 0
all three                3.52     3.89      4.16       7.42     0.515      0.50 0 1.08 0
columns: sigma_mV rms dV mean over dies; p_% flip probability, mean over dies and points;
  p_wpt_% the same at the worst point (1.08 70 V C in the base);
  worst_HD_% worst intra-HD over 40 dies x 8 points (limit 8, stretch 3); inter_HD mean
  over 40 die pairs (limit 0.45 to 0.55; base range 0.375 to 0.652); drift_mV the worst-die drift the shape is scaled to
drift shape from the stated sensitivities alone: worst |d| 0.315 mV over 40 dies x 8 points (scaled by 0.794 in the base)
base budget with seeds 11 222 3333 44444 (the spread of the worst-of-320 statistic):
  worst_HD_% 5.47 4.30 5.08 4.30; unscaled worst drift mV 0.297 0.369 0.360 0.297
run time 21.43 s
```

## Reading

- At the targets the worst intra-HD is 4.3 to 5.5% over five seeds against the 8% limit, with a
  typical flip probability of 2.1%: the budget closes with margin. It does not reach the 3%
  stretch on any seed; noise alone (white 0.4 and slow 0.15 mV against an array sigma of 4.9 mV)
  already gives most of the 2.1%.
- White noise is the most sensitive input: 0.6 mV a comparison takes the worst to 6.6%. An array
  sigma of 3.5 mV (sigma_cell 5 mV; it also fails the array_sigma row's 4 mV) gives 5.9%. A
  worst-die drift of 0.5 mV gives 6.3%. All three together give 7.4%, just under the limit.
- The drift target is tighter than the stated sensitivities give: with pair 1.0, loads 0.2 and
  latch 0.3 mV sigma and a VDDA-fed string moving 10% at the supply ends, the worst die reaches
  0.30 to 0.37 mV (five seeds), mostly from the DAC term (0.1 x 1.2 mV sigma at 1.08 and 1.32 V).
  The calculation says a worst-die drift up to 0.5 mV still passes intra_hd; the 0.25 mV target
  holds only with a smaller raw offset or a string whose correction moves less with supply.
- Inter-HD is 0.51 to 0.52 in every budget; single pairs range 0.38 to 0.65 because the 256
  challenges share 32 cells a side.

## Not covered

- dV is taken as fixed over V and T; a tap term that moves with supply or temperature would add to
  the drift. The model bench, with cells measured at 9 points, will show it.
- Slow noise is independent between challenges; flicker correlated over a whole evaluation
  sequence is not modelled.
- The trim residual is uniform within +-0.6 mV; the trim's own noise tails (the trim test's worst
  passed die, 0.80 mV, tests/trim.test case trim-6.2) are not included.
