# Sizing the logic on VDDA for leakage at ff 1.32 V 70 C

The level shifters and the output latch stay on VDDA through sleep, so their sizes are set by
off-current at ff 1.32 V 70 C (target under 1 nA from VDDA in each static state), then checked for
speed at ss 1.08 V 0 C. Figures below are from hand decks of one device or one gate (kit models,
schematic), not kept.

## Device facts that set the sizes

| device (W/L, um) | off current at ff 1.32 V 70 C |
|---|---|
| sg13_lv NMOS 0.15/0.13 | 0.29 nA |
| sg13_lv NMOS 0.15/0.5 | 3.3 nA |
| sg13_lv NMOS 0.15/1 | 3.7 nA |
| sg13_lv NMOS 0.3/0.13 | 0.30 nA |
| two sg13_lv NMOS 0.3/0.13 in series | 0.08 nA |
| sg13_lv PMOS 0.15/0.13 | 0.40 nA |
| sg13_lv PMOS 0.15/1 | 0.03 nA |
| sg13_lv PMOS 0.3/0.35 | 0.12 nA |

In this kit a longer NMOS channel leaks more (reverse short-channel effect), so the NMOS stay at
minimum length and stacks of two cut their leakage; the PMOS leak less with length and get long
channels where speed allows. An NMOS that is on also leaks through its gate at ff 70 C (about
0.7 nA per um2), so on devices are kept small.

## Level shifter (spice/lvl_shift.sp)

The input is buffered on VDDD by two inverters, whose outputs drive only NMOS gates on VDDA, so no
VDDA PMOS ever sees a VDDD-level high. The pull-downs (0.3/0.13) overpower the cross-coupled
0.15/1 PMOS many times over at VDDD 1.08 V against VDDA 1.32 V. The output inverters (NMOS stack,
PMOS 0.3/0.35) switch a 20 fF DAC control line in a few ns and the 200 fF sleep line to the array
headers in well under 20 ns at ss 1.08 V 0 C.

## Output latch (spice/out_latch.sp)

The strong-arm's outputs are both low in reset; in evaluation the winner rises and the loser may
rise to about 0.6 V for a ns or two before it falls. Each output drives one inverter, whose output
is an active-low set or reset of a NAND SR latch. In reset both inverters sit in the same state
whatever was decided last, so the strong-arm sees equal loads; a loser's rise is seen only past the
inverter's threshold, which the weak NMOS stack puts above half supply. If both inverters fire, q
and qb both go high, and when the loser falls back the winner's side decides. The NAND latch has no
ratioed fight, so it flips at any corner. In sleep, slpb forces qb high, so cmp is 0 and the latch
has a defined state (without it a bench's operating point found the latch at its metastable point,
drawing 6.9 uA at ff 70 C: see out_latch_reset.md). Leakage in reset is 0.68 to 0.70 nA at ff 70 C;
the output buffer takes 1.3 to 1.5 ns at tt and 1.9 to 2.3 ns at ss 1.08 V 0 C into 15 fF.
