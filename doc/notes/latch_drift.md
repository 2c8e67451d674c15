# The latch's offset returned after trim at other supplies and temperatures

**Seen:** the first cut's strong-arm latch sat behind one preamplifier stage of gain 4.4 (tt). Its
offset, referred to the input, is trimmed out at 1.2 V 27 C with the rest, but its weight at the input
changes with the preamplifier's gain (rhigh at -2300 ppm/K, n Ut rising with temperature) and with the
latch's own regeneration, so part of it comes back at 70 C 1.32 V and at 0 C 1.08 V.

**How it was measured:** a sensitivity deck outside the project (kit models, tt, no mismatch, one thread):
bias, tail, preamplifier and trim pair of the size under test, the latch clocked through the kit's buffer
and the project's level shifter, inputs at a quarter of the supply through 1 MOhm each side. A 10 mV source
in series with one gate of the latch (input pair, cross-coupled PMOS, cross-coupled NMOS) moves the input
that flips the latch, found by a 14-step bisection from a fresh operating point each time. The weight is
that move over 10 mV. The device sigma is the architecture's threshold mismatch (NMOS 3.9 mV um, PMOS
2.2 mV um, over the square root of the gate area).

Weights (input mV per latch mV) at 1.2 V 27 C and at 1.32 V 70 C:

| attempt | latch sizes (input pair, PMOS cross, NMOS cross) | input pair | PMOS cross | NMOS cross | drift sigma at 1.32 V 70 C |
|---|---|---|---|---|---|
| first cut, one stage | 8/0.5, 1/0.13, 0.5/0.13 | 0.227, 0.283 | 0.054, 0.084 | 0.014, 0.027 | 0.39 mV |
| 1: one stage, larger cross pair | 16/0.5, 2/0.13, 1/0.13 | 0.204, 0.255 | 0.065, 0.100 | 0.012, 0.024 | 0.29 mV |
| 2: one stage, long-channel cross pair | 16/0.5, 2/1, 0.5/0.13 | 0.204, 0.254 | 0.059, 0.000 | 0.275, 0.719 | 1.0 mV |
| 3: two stages (second gain about 6) | 16/0.5, 4/0.13, 1/0.13 | 0.035, 0.066 | 0.008, 0.018 | 0.004, 0.012 | 0.13 mV |

The drift sigma is the square root of twice the sum over the three device kinds of (change of weight x
device sigma) squared: the latch's part only, for one die. A longer channel in either cross-coupled pair
slows it against the input pair and raised the NMOS pair's weight by a factor of 20 (attempt 2), so those
devices stay short.

**Fix:** a second preamplifier stage (spice/preamp.sp) of the same PMOS pair with 440 kOhm rhigh loads,
fed by 1 uA from four more tail units. The latch then sees a gain of 22 at tt (14 at 1.32 V 70 C), and its
devices are larger (input pair 8 um2). The remaining latch drift, 0.13 mV sigma in this deck, is still
more than the architecture's 0.25 mV for the worst of 40 dies allows together with the other terms.

**Measured on the whole comparator:** the drift bench (`signoff sim signoff/burrid.toml drift --corner tt
--samples 10`, extracted core, trim once at 1.2 V 27 C, the code held) gives a largest shift of 0.05 to
0.49 mV over the ten seeds, two of them over 0.25 mV (0.49 and 0.33 mV, both at 70 C). The first cut
read 0.13 to 1.25 mV on the same seeds (the same bench, run before the change). With the 1598-segment DAC string the CI run of 345c0ab read 0.01 to 0.61 mV
(four seeds over), and 0.15 to 1.64 mV at ff_hot. With the kickback capacitors (doc/notes/kickback.md) the CI run of 734ce6e read 0.07 to
0.95 mV at tt (three seeds over), on other dies for the same seeds (doc/notes/mismatch_draws.md). The drift row stays open with its best figure
after these three attempts. What is left moves with temperature, where the
gain of both stages falls (rhigh at -2300 ppm/K and n Ut rising at a fixed bias current); a bias whose
current tracks n Ut over the load resistance would hold the gain and is the next thing to try.

**Cost:** 1 uA more supply current at tt, 4 tail units, a second pair and two loads to draw.

## Attempts 4 to 6: more gain ahead of the latch (drift bench on the schematic core)

**How it was run:** the drift bench (`tcl/drift_bench.tcl`, trim once at 1.2 V 27 C, code held, offset
at the eight other points) by hand on a copy of the tree per variant, with the schematic tail,
preamplifier, trim pair and latch (`spice/`) in place of the extracted core and the rest of the netlist
and the headers of the CI run of a4d4372's model folders (seeds 1 to 10, tt and ff_hot, mismatch on), one
thread a run, seven side by side, 84 to 298 s a run. Each variant's extra devices re-deal the draws
(doc/notes/mismatch_draws.md), so the variants are ten dies each of the same statistics, not the same
dies. Hand runs, not kept; the figures below are the bench's `vos_shift_mv` (schematic).

| variant | tt, seeds 1 to 10 (mV) | over 0.25 | ff_hot, seeds 1 to 10 (mV) | over 0.25 | VDDA current of the offset deck at 1.2 V 27 C, tt |
|---|---|---|---|---|---|
| as drawn (two stages) | 0.16 to 0.57, mean 0.30 | 6 | 0.32 to 1.08, mean 0.64 | 10 | 8.43 uA (seed 1) |
| 4: a third stage, as the second (pair 40/1 ng=8, 2 x 150 um rhigh loads, 1 uA from four more tail units) | 0.03 to 0.225, mean 0.135 | 0 | 0.03 to 0.36, mean 0.17 | 3 | 9.48 uA |
| 5: second-stage loads 1.45 times longer (2 x 218 um), NMOS cross pair 4/0.13 | 0.07 to 0.36, mean 0.21 | 5 | 0.23 to 0.66, mean 0.39 | 9 | 8.43 uA |
| 6: attempt 4 with the NMOS cross pair of attempt 5 | 0.01 to 0.21 (9 seeds) | 0 | 0.03 to 0.35, mean 0.16 | 3 | 9.48 uA |

In attempt 6, seed 5 at tt did not finish: ngspice gave no answer within the session's 300 s to one
comparison and the run stopped.

**Reading:** the third stage divides the latch's share by its own gain, and the drift at ff_hot falls
from 0.64 to 0.17 mV on average, the worst of ten from 1.08 to 0.36 mV, for 1.05 uA (the specification's
11 uA at tt then has about 1.3 uA of margin over the 8.69 uA of the top bench). Longer loads and a wider
NMOS cross pair help less, and once the third stage is in, the wider pair changes nothing measurable.
Attempt 4 is the one to draw.

**What is left after attempt 4:** at ff_hot the dies at code 32 hold within 0.06 mV over all nine points
(seeds 2, 4 and 9), and the dies at codes 31 and 33 move by 0.15 to 0.36 mV, opposite in sign for the two
codes: up at 70 C for code 31, down for code 33, and with the supply. That is the trim correction of about
one code step against a raw offset that moves with temperature: an offset from current-factor and load
mismatch in weak inversion scales with n Ut (14% from 27 C to 70 C before n moves), while the
correction (I_t / I_m times the string's voltage) does not, and the string's voltage is a fraction of
VDDA. A correction that scales with n Ut (a current-ratio trim), or a smaller raw offset so that the codes
cluster at 32, is the next step; neither was tried here.

## Attempt 4 drawn: the third stage in the macro

**What was built:** attempt 4's third stage in spice/preamp.sp (stage 2's outputs renamed o2p and o2n, the
latch on the third stage's op and on) and its four tail units in spice/tail.sp, drawn in layout/core.tcl
under stage 2 with its own well and a third load array (doc/notes/core_layout.md). The latch's tie stack
was moved out of the extraction halo at the same time (design review E3), so the drawn core adds no common
drift: the drift bench with no mismatch reads 0.0025 mV at tt and at ff_hot with a 5 uV bracket (row
drift_nominal).

**Measured on 40 dies a corner** (model bench, extracted core, model; CI run of 13f5c2b, which ended
SIGNOFF PASS; the CI run of 48cd9ba before it read the same figures at tt and ff_hot):

| corner | drift, worst die | dies over 0.25 mV | intra-HD, worst die | intra-HD, mean |
|---|---|---|---|---|
| tt | 0.24 mV (seed 23) | 0 | 4.30% (seed 38, 1.32 V 70 C) | 2.27% |
| ss_hot | 0.20 mV | 0 | 4.30% (seed 38, 1.32 V 70 C) | 2.09% |
| ff_hot | 0.375 mV | 10 | 5.08% (seed 8, 1.32 V 70 C) | 2.49% |

Against the two-stage core (CI run of a4d4372) the worst drift fell from 0.695 to 0.24 mV at tt and from
1.4225 to 0.375 mV at ff_hot, and the worst intra-HD from 11.33 to 4.30% at tt and from 16.41 to 5.08% at
ff_hot. The drift row (tt) is met with 0.01 mV to spare, and intra_hd is under the 6% design target at
every corner. At ff_hot 10 of 40 dies still drift by more than 0.25 mV (stretch row drift_hot). What is
left follows the trim code, as the hand runs showed: the string's correction is a fraction of VDDA and
does not scale with n Ut.

**What the third stage changed elsewhere:** with a gain of about 220 (350 at 0 C) a few millivolts at the
input saturate the preamplifier, and three measurements that read op and on away from balance went wrong.
Each was mended.

- trim_span: the DC sweep from -120 mV found no operating point at ss_cold for code 63. It now sweeps
  +-60 mV, which holds the largest correction (36 mV at ff_hot).
- Model bench noise: the noise run sat at the first challenge's dV and read up to 1.46 mV at 0 C on one
  die; it now sits at each point's flip (doc/notes/model_bench.md section 5).
- dac_steps: the balance between input points 2 mV apart was interpolated on the saturated third stage,
  which read the smallest step at ss_cold as 0.665 mV; it is now read at the first stage's outputs, where
  the trim pair joins (0.807 mV, as with two stages; `signoff sim signoff/burrid.toml dac_steps --corner
  ss_cold`, extracted core).

**Cost:** 1 uA of supply current (9.63 to 9.73 uA at tt against 8.63 to 8.69 uA, limit 11 uA), a preamp
of 6809 um2 against 4144 um2, and a decision of 1 mV in 2.72 ns at tt, 4.22 ns at ss_cold and 2.09 ns at
ff_hot (faster than with two stages, whose latch saw a smaller input).
