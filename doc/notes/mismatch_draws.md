# A seed deals its dies in instance order

**Seen:** after the kickback capacitors were added to the preamplifier, the drift bench's seed 10 moved
from 0.21 to 0.95 mV and seed 3 from 0.61 to 0.09 mV. The arrays bench's 40 seeds gave an array sigma of
4.73 mV against 4.95 mV once its SEL buffers were removed, although the same die reads the same dV to
13 nV with and without them.

**Cause:** ngspice evaluates each agauss of the kit's mismatch sections once an instance, in the order of
the flattened netlist, from the one sequence that the seed starts. Every MOS device draws, and so does the
kit's cap_cmim under cap_typ_mismatch (one area draw a capacitor). Adding or removing any such instance
gives every instance after it other values for the same seed. In a hand deck at tt with seed 1, an NMOS
1 um by 1 um at 0.4 V on its gate carried 3.996 uA, and 4.200 uA once a cap_cmim stood between it and the
NMOS before it; the NMOS before it was unchanged.

**Fix:** a change that adds or removes instances is checked on the same die by a copy that keeps them but
moves them after everything else (doc/notes/top_bench_time.md section 5, doc/notes/bench_buffer_pins.md).
Figures of the same seed before and after such a change are compared as two samples, never as one die.
The comparisons affected are the drift before and after the capacitors (doc/notes/kickback.md section 5,
doc/notes/budget.md), the first cut's dv_shift (same section 4), and the array sigma of 40 seeds.

The offset benches' full and reduced decks open with the same instances in the same order, so the
reduced deck, which leaves out what follows, draws the same die (doc/notes/offset_benches.md section 10).
