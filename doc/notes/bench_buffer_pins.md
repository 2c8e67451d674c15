# The kit's buffers were wired output first in every bench

**Seen:** the first arrays run (tb/arrays.sp, tt, schematic) found SLEEP's level shifter high with its input
low, both array nodes near 0 V, and every operating point failing gmin and source stepping (2 s each, 256 of
them).

**Cause:** the kit's `sg13g2_buf_1` has the ports `X A VDD VSS` (output first, in the kit's standard-cell
SPICE). The benches wrote them as input, output. Each bench source then drove a buffer's output, and the
macro's input pins hung on the buffers' inputs, floating.

**Fix:** every bench and deck generator writes `xb OUT IN vddd 0 sg13g2_buf_1`. After the fix the same
operating point converges in the first gmin step, and the arrays bench reads both nodes near 221 mV at tt.
The arrays bench was also turned from 256 operating points into one DC sweep of a challenge index (each
SEL bit's source follows a table over the index), which starts each point from the last one's solution: about
9 s a run with two runs side by side on this machine, against 9 minutes before.

# The decks' own supply parameters hid the corner's

**Seen:** the trim_span figures at ss_cold and ff_hot equalled those of a run whose supply was 1.2 V.

**Cause:** the first decks carried `.param vdd=1.2 vddd=1.2` for hand runs. signoff's header sets the corner's
`vdd` and `vddd` first; the deck's later lines took over in some runs.

**Fix:** no deck sets `vdd` or `vddd`; the header alone does. The trim_span, sleep, wake and noise figures in
the README come from runs after the fix.
