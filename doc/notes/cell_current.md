# The cell's current from typical to slow and cold (design review R5)

Run: one puf_cell stack (sg13_lv, each device 0.4 um x 0.5 um, P bodies at the supply), an ngspice operating
point at each corner, no mismatch. Schematic transistors. Deck typed by hand for this note (not kept); the
cell is spice/puf_cell.sp.

| corner | supply | temp | stack current | tap (N1 drain) |
|---|---|---|---|---|
| tt | 1.2 V | 27 C | 41.3 nA | 221.5 mV |
| ss | 1.08 V | 0 C | 1.04 nA | 205.7 mV |

The ratio tt / ss_cold is 40, at the top of the 25-40 range the architecture expected. The cell meets the
first-cut targets (40-60 nA at tt, at least 1 nA at ss_cold) with nothing to spare at ss_cold, so the wake
time at ss_cold (four cells of 1 nA each against the node's capacitance) is the figure to watch. The wake
bench (tb/wake.sp, schematic, in the CI run that the README names) reads 3.50 us at ss_cold, the worst
corner, against the 12.8 us limit.
