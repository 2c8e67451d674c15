# The output latch had no defined state in sleep

**Seen:** the sleep bench (tb/sleep.sp, ff_hot, schematic, first run) read 6.9 uA into VDDA, less IREF,
against the 150 nA limit. Splitting VDDA per block in a copy of the run's deck put all of it in
`out_latch`: its NAND SR latch sat with q and qb both near mid-supply, both NANDs conducting.

**Cause:** in sleep the strong-arm latch is held in reset (both outputs low), so the SR latch only holds, and
nothing ever decides its state. The bench's operating point (and a real supply ramp) can leave it at its
metastable point, where it stays: the circuit has no reason to leave it in a noiseless simulation.

**Fix:** `out_latch` takes `slpb` (low in sleep, from the sleep level shifter): the last device of qb's
pull-down stack is gated by slpb and a 0.15/1 PMOS on slpb pulls qb high, so in sleep q = 0 and CMP = 0.
The macro now wakes with CMP at 0, and the sleep current no longer depends on how the supply came up.
The ports of `out_latch` and `comparator` gained `slpb`.
