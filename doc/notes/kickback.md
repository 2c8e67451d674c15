# The latch's kickback moves the array nodes by several mV

**Seen:** in the first trim bench runs (tcl/trim_bench.tcl, tt, two seeds, schematic) one die's residual
offset read 1.38 mV, outside the +-0.6 mV that the rounding search leaves. In a copy of that run's deck,
node A read 226.2 mV just before the latch evaluated and 221.5 mV 95 ns after it started; node B 220.5 and
217.0 mV. The difference V(A) - V(B) moved from 5.64 mV to 4.50 mV: over 1 mV of differential kickback,
against the architecture's 50 uV target for the differential part at the nodes.

**Cause:** when the strong-arm latch evaluates, its input pair's sources jump and the regeneration drives the
preamplifier's outputs apart; the preamplifier pair's gate-drain capacitance carries part of that to INP and
INN, and the array nodes (about 1 MOhm of four cells, about 150 fF) take a few hundred ns to recover. The part
that depends on the decision is differential.

**Fix, in the measurements:** the trim bench reads V(A) - V(B) just before the latch evaluates, and the top
bench reads dV one clock period before each sample edge, when CMP_CLK rose: the input the latch decided on.
After that change the two seeds' residuals read -0.57 and +0.38 mV.

**Open, in the circuit:** the kickback itself is not reduced yet. A cascode or a switch between the
preamplifier and the latch, or a reset that returns the preamplifier's outputs before the nodes are read,
would reduce it; the top bench does not yet print the differential part at the nodes. Until then it stays in
this note and in the README's list of open items.
