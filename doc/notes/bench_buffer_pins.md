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

# The SEL buffers of the DC sweeps cost seven eighths of the run

**Seen:** the arrays bench took about 27 s of CPU a run with eight runs side by side, against the 5 s
that the architecture gives it, and arrays_drift about 77 s.

**Cause:** each bench drove its 64 SEL lines through kit buffers. Between two points of the challenge
sweep a bit jumps from 0 to VDDD, and each buffer that flips takes Newton iterations of its own. At a DC
point a buffer's output sits at its rail, so it gives the arrays exactly the source's level.

**Fix:** tcl/arrays_deck.tcl and tcl/arrays_drift_deck.tcl drive SEL straight from the index sources;
SLEEP and CAL keep their buffers. On the deck of tt seed 1 (CI run of 734ce6e, `ngspice -b` on a copy of
its run folder, arrays as schematics, the core's tail, preamplifier and trim pair extracted) the sweep took 29.7 s of CPU with the buffers and 3.8 s without. Removing instances changes
the order of the mismatch draws, so a seed gives another die. A copy that keeps the 64 buffers after the
arrays gives the arrays the same draws as the deck without them, and it read the same dv_rms_mv to 13 nV
(4.29401 mV) and the same lowest node voltages to 0.3 uV. On the new dies, `signoff sim
signoff/burrid.toml arrays --corner tt --samples 40 -j 8` read an array sigma of 4.73 mV (mean of 40,
4.95 mV on the former dies) in 156 s of CPU, 3.9 s a run, and arrays_drift at tt took about 28 s a run
(`--samples 2 -j 2`, 0.27 and 0.30 mV).
At ss_hot, which had not finished within 30 minutes before, two runs of arrays_drift took 35 s side by side
and read 0.20 and 0.22 mV; the arrays_dv_drift row now holds ss_hot too.
