# Vote-to-vote memory of the comparator (design review E4)

The first stage's 0.5 pF nodes settle with about 88 ns at tt and more slowly at ss_cold, while the
controller's votes are 200 ns apart. A residue of one decision would move the flip of the next vote
towards or away from that decision. The figure is the difference between the second vote's flips
after a forced 1 and after a forced 0. Over 50 uV the review asks for a project row and a model term,
and under it a note is enough.

## 1. Three-stage comparator

### 1.1 Method

The testbench runs at ss_cold (ss MOS, res and cap wcs, 1.08 V, 0 C, no mismatch) on the extracted
tail, three-stage preamplifier, trim pair and latch, as the library of `signoff/core.toml` gives them
after `make layout`, with the schematic bias and output latch, in a clone at 08b4fb1. 1 uA is drawn out
of IREF, SLEEP and its complement come from ideal sources, and VTRIM equals VMID (tap 64 from the
divider of `tb/core_decision.sp`, no correction). Both inputs sit at 0.21 V through 300 kOhm and 25 fF,
and the differential is applied on input A's side (INP) from time zero. The latch clock is an ideal
source at VDDA that evaluates from 201 to 300 ns and from 401 to 500 ns. The first decision is forced
by 20 uA into one latch output for the first 5 ns of the first evaluation, from a current source gated
by a pulse. Twelve bisection steps from +-1 mV in the deck's control loop find each flip to 0.49 uV,
read from outp - outn at 299 ns for the first vote and at 499 ns for the second. The deck and a scratch
configuration holding the corners of `signoff/core.toml` and this one bench were not committed. The run
used one ngspice thread for 36 transients (457 s) and was started with the following command.

```
signoff sim signoff/vote.toml vote_memory --corner ss_cold --out /tmp/vote_run
```

Each case's first operating point reports a singular matrix at the node between two segments of an
extracted rhigh load in the preamplifier (`xcmp.xpre.net_n3_52_n30_59`) and converges by gmin stepping.

### 1.2 Results

The three flips are given below as the input differential at which the decision changes.

| Case                         | Flip (uV) |
|------------------------------|----------:|
| First vote, nothing forced   |     +0.24 |
| Second vote after a forced 1 |     +0.24 |
| Second vote after a forced 0 |     +0.73 |

The two second votes differ by 0.49 uV, which is one bisection step, so the true difference lies
between 0 and about 1 uV. This is about fifty times under the 50 uV limit, and neither a project row
nor a model term is added. As on the two-stage comparator, the flip lies lower after a 1. Just before
the second evaluation (400.9 ns, same input) the third stage's output difference (op - on) is 0.15 mV
higher after a forced 1, which is 0.23 uV at the input through the preamplifier's 656 V/V read from the
last bisection steps. The first stage's outputs differ by only 0.18 uV at that instant, so most of the
residue is held in the second and third stages and not on the 0.5 pF nodes.

Every forced first decision went the forced way, with outp - outn at +-1.0796 V by 299 ns and the
output latch holding cmp through the reset. A forced 0 held against +0.5 mV, and a forced 1 held at 0 V,
where the unforced vote decides 0. Every second decision was at +-1.079 V within 30 ns of its clock
edge. In the last bisection step outp - outn passed half supply 1.1 ns after the first edge for the
forced decision, and 5.1 ns (after a 1) and 5.5 ns (after a 0) after the second edge. Note that the
forced output is pushed to 1.2 V, 0.12 V above VDDA, while the current flows.

### 1.3 Not covered

The following were not run:
- the array nodes' share of the memory (300 kOhm stands in for the arrays, and the top bench's
  dv_shift row measures that part, 37.8 to 39.2 uV at ss_cold in the CI run of 13f5c2b),
- mismatch, the corners tt and ff_hot, and trim codes other than mid-scale,
- the level-shifted clock (an ideal source drives the latch clock here),
- inputs that change between votes, and any resolution finer than 0.49 uV.

## 2. Two-stage comparator (CI run of a4d4372)

The same question was measured once on the two-stage comparator with a hand deck at ss_cold, using the
extracted tail, preamplifier, trim pair and latch of the CI run of a4d4372 with the same bias, trim
gates, inputs (the step on input A's side), clock, forcing and twelve-step bisection as in section 1.1.
The deck was not kept. Its flips are given below.

| Case                         | Flip (uV) |
|------------------------------|----------:|
| First vote, nothing forced   |     -9.03 |
| Second vote after a forced 1 |    -19.29 |
| Second vote after a forced 0 |    -11.47 |

The two second votes differed by 7.8 uV, under the 50 uV limit, and the second vote sat 2 to 10 uV
from the first whatever the first decided. The array nodes' share (then 47.6 uV worst at ss_cold in
the dv_shift row), mismatch and the other corners were not covered.

A first try forced the first decision by a voltage source in series with the latch's gate (+-50 mV,
then +-200 mV during the first evaluation). It gave flips of +76 uV and then +343 and -415 uV, growing
with the forcing, because the source's own edges charged the latch's gate through the preamplifier's
output and were measured in place of the decision. The current forcing replaced it.
