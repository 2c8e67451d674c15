# The model's record on 4096 challenges

`make hd-record HD_RUNS=<folder>` answers 4096 challenges (the 256 fixed ones first, then 3840 drawn by
`tcl/challenges.tcl` with the same seed) at the nine points for every die file that the model bench
left, and prints by corner the worst and mean intra-HD, the inter-HD against the partner, uniformity and
bit-aliasing (tcl/hd_record.tcl). It runs Icarus only (tb/digital/model_answer.sv), eight dies at a
time.

## 1. Run

`make hd-record HD_RUNS=/tmp/ci/build/signoff/burrid/spec/model` on the 120 die files of the CI run of
a4d4372 (model bench, 40 dies at tt, ss_hot and ff_hot, extracted core), 8 jobs, 18 min 40 s wall. No
die failed. Model figures:

| corner | dies | worst intra-HD (die, point) | mean of the dies' worst | inter-HD mean (min..max) | uniformity mean (min..max) | bit-aliasing mean (min..max) |
|---|---|---|---|---|---|---|
| tt | 40 | 7.13% (seed 38, 1.32 V 70 C) | 2.65% | 0.4964 (0.3794..0.5796) | 0.5271 (0.2314..0.9062) | 0.5271 (0.2500..0.7750) |
| ss_hot | 40 | 3.10% (seed 38, 1.32 V 70 C) | 1.90% | 0.4968 (0.3750..0.5825) | 0.5263 (0.2339..0.9019) | 0.5263 (0.2750..0.7500) |
| ff_hot | 40 | 13.35% (seed 38, 1.32 V 70 C) | 4.66% | 0.4976 (0.3904..0.5881) | 0.5289 (0.2278..0.8689) | 0.5289 (0.2750..0.7750) |

## 2. Against the 256 challenges of the row

On the 256 fixed challenges the same dies read a worst intra-HD of 11.33% at tt, 3.91% at ss_hot and
16.41% at ff_hot (the intra_hd row, same run). The worst die is seed 38 at tt and ff_hot in both. On
4096 challenges its tt figure is 7.13%: 256 challenges hold few enough bits near zero dV that one die's
figure moves by several points with the challenge set. The ff_hot figure stays over 8% on 4096
challenges (13.35%), so the miss at ff_hot is not the small sample's.

## 3. Not done

The record does not yet include each die's full trim transfer (all 64 codes on the die's own comparator);
the model bench keeps only the held code. The dac_steps bench gives the transfer at each corner without
mismatch (datasheet, section 4).
