# Vote-to-vote memory of the comparator (design review E4)

**Question:** the first stage's 0.5 pF nodes settle with about 88 ns at tt, longer at ss_cold, against
200 ns between votes. Does a vote's decision move the next vote's flip?

**How it was measured:** a hand deck at ss_cold (ss MOS, res and cap wcs, 1.08 V, 0 C, no mismatch): the
extracted tail, preamplifier, trim pair and latch of the CI run of a4d4372 with the schematic bias and
output latch, 1 uA out of IREF, VTRIM = VMID (no correction), both inputs from 0.21 V through 300 kOhm and
25 fF, the step on input A's side, the latch's clock at VDDA: evaluate from 201 to 300 ns and from 401 to
500 ns. The first decision is forced by 20 uA into one latch output for the first 5 ns of the first
evaluation, so the preamplifier's nodes see only the latch's own kick. Twelve bisection steps from
+-1 mV find the step at which the second decision flips (0.5 uV resolution). One thread, not kept.

| case | flip of the vote (uV) |
|---|---|
| first vote, nothing forced | -9.03 |
| second vote after a forced 1 | -19.29 |
| second vote after a forced 0 | -11.47 |

The two second votes differ by 7.8 uV, under the 50 uV at which the review asks for a project row and a
model term, so neither is added. The second vote sits 2 to 10 uV from the first whatever the first
decided.

**A first try that misled:** forcing the first decision by a voltage source in series with the latch's
gate (+-50 mV, then +-200 mV during the first evaluation) gave flips of +76 uV and then +343 and -415 uV,
growing with the forcing: the source's own edges charged the latch's gate through the preamplifier's
output and were the memory measured, not the decision. The current forcing replaced it.

**Not covered:** the array nodes' share of the memory (300 kOhm stands in for the arrays here; the top
bench's dv_shift row measures that part, 47.6 uV worst at ss_cold), mismatch, and the other corners.
