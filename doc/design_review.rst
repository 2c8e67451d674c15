Burrid: the design review's findings and how each is closed
============================================================

The findings R1 to R10 come from the review of the first plan ("Burrid: design review of the
architecture"); cases from the second review of the plan follow as S1 and on, and those of the review of the
first cut as D1 to D10, and those of the review of the drawn core trimmed once as E1 to E5. Each line names the test
or the run that shows it closed, or says "open" with what will close it. "Schematic" means the figure
comes from hand-written SPICE of the blocks, not an extracted layout. Runs are named by bench and
corner as ``signoff run signoff/burrid.toml`` runs them (the whole run of CI); the figures themselves
are in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 58

   * - Case
     - Finding, in short
     - Severity
     - Closed by, or open
   * - R1
     - The trim search truncated instead of rounding; the keep rule walked to a rail; a die beyond the
       span came back silently.
     - serious
     - ``spice/trim_dac.sp``: 128-segment string, code c on tap 2c, VMID on tap 64, or tap 65 while CAL is
       high (half a step less correction; measured 0.798 mV of vtrim - vmid against a 1.597 mV code step at
       tt, schematic, ``doc/notes/trim_dac.md``). ``tcl/trim.tcl``: keep a bit on RESP = 0, check c and
       c + 1, fail a die whose code rails. ``tests/trim.test`` (tcltest, a stand-in comparator of known
       offset): both signs, mid-step, step edge, beyond the span (fails). On transistors: the trim bench
       (residual_offset, 20 seeds, tt, extracted core): -0.49 to +0.43 mV in the CI run of a4d4372; fault
       quarter_trim_tail caught by trim_span.
   * - R2
     - The preamplifier's output common mode starved the PMOS strong-arm latch at ss_cold.
     - serious
     - Output common mode under 0.42 V at ss_cold (first stage 175 kOhm rhigh loads; second stage
       0.22 V at tt), latch pair body on its source (``spice/latch.sp``). Row core_decision_time of
       ``signoff/core.toml``: 1 mV of either sign decided within 30 ns at tt, ss_cold and ff_hot on the
       extracted core, through the kit's buffer and the level shifter (3.2, 6.9, 2.3 ns).
   * - R3
     - The intra-HD budget was set for a typical die; the drift budget missed the latch's share.
     - serious
     - ``make budget`` (``tcl/budget.tcl``, fixed seed; ``doc/notes/budget.md``): the row's own statistic,
       worst of 40 dies x 8 points x 256 challenges, from measured terms: 5.9 to 7.4% with the drift of the CI
       run of 8293648 (worst die 0.47 mV, ten dies repeated to 40); 10.2 to 10.9% with the drift of the CI
       run of 34bbc28 (worst die 0.95 mV, other dies). The model bench now measures the row itself on 40
       dies a corner (CI run of a4d4372, model): 11.33% at tt, 3.91% at ss_hot and 16.41% at ff_hot,
       against 8%; open (pending, the drift of the trimmed offset; ``doc/notes/budget.md`` section 4).
   * - R4
     - The noise figure as first defined read several mV on a good circuit; the latch was silent; rhigh
       had to be shown to make noise.
     - moderate
     - ``tb/noise.sp``: output noise at the preamplifier's differential output with the latch as load,
       1 Hz to 10 GHz, over the low-frequency gain; the part below 1 MHz apart (vn_slow_mv); the latch's
       noise a stated estimate added in quadrature; the sparse solver; one rhigh load's own output density
       printed (load_1k_nv) and held above 0 by the project row noise_rhigh_shows. Row noise at ss_hot on the extracted core:
       0.146 mV rms in the CI run of a4d4372.
   * - R5
     - Wake at ss_cold did not close, and the wake bench could pass without testing.
     - serious
     - ``doc/notes/cell_current.md`` (tt / ss_cold current ratio 40, measured first); the controller's
       settle assist (all 32 cells a side for the first 16 cycles, ``rtl/burrid_ctrl.sv``, checked in
       ``tb/digital/ctrl_tb.sv``); ``tb/wake.sp`` starts from the sleep state's operating point, judges
       against an operating point of the settled state, and watches both nodes, VTRIM - VMID and PBIAS;
       row wake at every corner. The node capacitance target (at most 150 fF) is an estimate in the
       schematics (wire loads), not measured.
   * - R6
     - VALID could vouch for a stale response; SLEEP late in an evaluation; metastable SLEEP.
     - serious
     - ``rtl/burrid_ctrl.sv``: every START drops VALID, a refused START raises ERR with VALID low, SLEEP
       clears BUSY, VALID and the votes at once, release through two flops. ``tb/digital/ctrl_tb.sv``
       (``make test-rtl``, 263 checks): each refused START after a completed evaluation, SLEEP at each
       cycle of an evaluation, and no unknown output after reset. ``tcl/trim.tcl`` waits for VALID after
       its own START with ERR = 0 and a time-out (``tests/trim.test``, cases 5.x). The logic bench around
       the model (``tb/digital/logic_tb.sv``, row logic_bench: 0 failures of 2638 checks) and the reset
       test (row logic_reset: 0), CI run of a4d4372; fault majority_five caught by logic_bench.
   * - R7
     - The VDDD to VDDA boundary leaked; the sleep budget missed the drivers.
     - serious
     - ``spice/lvl_shift.sp`` on SLEEP, CAL, TRIM[5:0] and CMP_CLK; SEL from the controller's kit buffers
       on VDDD straight to the NMOS switches. Project rows sleep_vddd (VDDD 1.08 and 1.32 V at ff_hot) and
       function_ss_cold_vddd (VDDD 1.32 V at ss_cold). Each block's sleep share: datasheet.
   * - R8
     - Benches that pass with the circuit broken.
     - moderate
     - Arrays bench: both node voltages and the largest abs(dV) with project rows arrays_node_a,
       arrays_node_b, arrays_dv_max. Top bench: dV in the same transient at each comparison, judged when
       abs(dV) > 1.5 mV, wrong when RESP or any of the seven decisions disagrees; the locked rows hold both
       wrong_bits = 0 and judged_bits >= 8 (``tcl/top_judge.tcl``, ``tests/top_judge.test``). Every
       ngspice run of one die in the top and trim benches uses the same netlist and seed.
   * - R9
     - A model offset without the latch cannot see the latch's drift.
     - moderate
     - The model bench takes Vos of the whole comparator, latch included, by transient bisection at the
       die's trimmed code at nine points (``offset::drift_die``), and the model answers with it; the drift
       row reads it (CI run of a4d4372: 0.695 mV worst of 40 dies at tt, open).
   * - R10
     - CI time on a smaller machine.
     - moderate
     - Each bench's run time per run is recorded beside the results in the README. The top, trim and model
       benches are over their budgets (5 min, 30 s and 30 s a run), and CI took 68 min 15 s and 482.2
       CPU-minutes in the CI run of a4d4372; ``signoff/pending`` lists them (``runtime-*``).
   * - S1
     - The trim's final check rejected about one good die in seven: it re-read a code that sits within the
       noise.
     - moderate
     - ``tcl/trim.tcl``: when the re-read of c or c + 1 disagrees, c is kept if c - 1 reads 0 and c + 2
       reads 1; the die fails only otherwise. ``tests/trim.test`` cases 4.1 to 4.6 (the fallback and its
       failures) and 6.1, 6.2 (fresh noise on every read: a die 0.03 mV below a threshold, and 200 dies
       with 0.15 mV of voted noise; the old check would have failed 13% of them, the new one fails none and
       leaves every residual within 1 mV).
   * - D1
     - The latch's offset drifted after trim: near-minimum cross-coupled devices, weighted by a gain that moves with supply and temperature.
     - serious
     - A second preamplifier stage (gain 22 at tt before the latch) and larger latch devices (``spice/preamp.sp``, ``spice/latch.sp``; sweeps of three attempts in ``doc/notes/latch_drift.md``). Project row drift, read from the model bench since it runs the drift bench's method on 40 dies (extracted core, CI run of a4d4372): 0.695 mV worst at tt, 17 of 40 dies over 0.25 mV; stretch row drift_hot 0.325 mV at ss_hot and 1.4225 mV at ff_hot. With the third stage of E1 below the row is met (0.24 mV at tt, CI run of 13f5c2b).
   * - D2
     - The latch saw about half of the preamplifier's gain while it decided.
     - serious
     - Not reproduced in a sensitivity deck with a fresh operating point a decision (the latch pair's weight matched the DC gain within 3%, ``doc/notes/latch_drift.md``). The second stage now stands between the latch and the first stage; row core_decision (``signoff/core.toml``) decides 1 mV of either sign at tt, ss_cold and ff_hot on the extracted core. The gain seen in the seven-vote sequence is not measured: open.
   * - D3
     - The trim pair's own mismatch was missing from the raw offset, and the ratiometric string moves the correction with supply.
     - moderate
     - Trim pair at 64 um2 a side and first-stage pair at 40 um2 a side. The drift bench measures the string's share with the rest (row drift); the string is still fed from VDDA.
   * - D4
     - dV moves with supply and temperature, most at the fast corner; the arrays draw tens of uA at ff_hot.
     - moderate
     - Measured by the arrays_drift bench (CI runs of 34bbc28 and a4d4372, 2 seeds a corner, schematic arrays loaded by the extracted core): 0.27 to 0.30 mV rms over the challenges at tt, 0.20 to 0.22 mV at ss_hot and 0.25 to 0.27 mV at ff_hot, worst at 1.32 V 70 C, against the stretch row arrays_dv_drift of 0.15 mV. It enters the budget (``doc/notes/budget.md``), where setting it to zero leaves the worst intra-HD at 9.4 to 11.3%, so the offset drift sets that figure. Not reduced: open (pending key arrays-dv-drift).
   * - D5
     - No check could fail on drift: the top bench trimmed again at every corner and the budget scaled to its target.
     - serious
     - The drift bench trims once at 1.2 V 27 C and holds the code at eight other points (row drift). ``make budget`` takes measured terms only. The top bench trims each die once at 1.2 V and 27 C of its process corner and answers at the corner with that code (``doc/notes/offset_benches.md``, section 8).
   * - D6
     - The residual offset reached 0.77 mV where rounding leaves half a step.
     - moderate
     - Not seen on the redesigned core. The trim bench reads -0.51 to +0.49 mV over 20 seeds at tt (CI run of 0d3e06b, extracted core), and the DAC's largest step at tt is 1.048 mV, at code 32 among the codes that the dies take (``signoff sim ... dac_steps --corner tt``), so the residual lies within half the local step. The first cut's 0.1 to 0.17 mV between the CAL path and normal operation did not recur. The input pair's gate current was checked as a cause and is 5 to 7 pA, about 1 uV through a node's impedance.
   * - D7
     - The DAC's steps had no bench.
     - moderate
     - Deck ``tb/dac_steps.sp``, all 64 codes; rows dac_monotonic and dac_step_max at every corner. The step reached 1.263 mV at ff_hot; the string went from 1500 to 1598 segments, and the largest step is 1.186 mV at ff_hot (smallest 0.81 mV at ss_cold, span 27.6 mV at ss_cold).
   * - D8
     - dV must hold still through the seven votes; the kickback note overstated the decision-dependent part.
     - moderate
     - Two 0.5 pF MIM capacitors from the first stage's outputs to VSSA hold its common mode through a decision (``spice/preamp.sp``, drawn over the loads; ``doc/notes/kickback.md``). The top bench prints ``top.dv_shift_uv``; project row dv_shift, at most 50 uV: 27.4 to 28.2 uV at tt, 37.1 to 37.3 at ss_hot, 45.0 to 47.6 at ss_cold, 1.9 to 2.4 at ff_hot with two preamplifier stages (2 seeds a corner, extracted core, CI runs of 8293648 and a4d4372; the first cut read 249 and 140 uV at tt), and 27.0 to 32.6, 35.6 to 38.9, 37.8 to 39.2 and 2.9 to 3.0 uV with three (CI run of 13f5c2b; 39.3 at ss_cold with the top bench in four segments, CI run of ae4c0cb). Met, with 10.7 uV of margin at ss_cold. The replayed top bench reads the figure 0.05 to 2.7 uV higher than the co-simulated one on the same dies, and a setting that converges it reads about 26 uV where the bench reads 29.6 (``doc/notes/top_bench_time.md``, sections 6 and 7).
   * - D9
     - CI took 42 minutes and 178 CPU-minutes before the model.
     - serious
     - The trim and drift benches make their comparisons on a reduced deck of the same die (the arrays and static logic stood in by ideal sources measured on the full deck at each point; ``doc/notes/offset_benches.md``, section 10): trim 28 to 37 s, drift 71 to 114 s a run alone at tt. The top bench replays the controller around ngspice instead of co-simulating it and plays its 16 challenges as two segments side by side: 226 to 236 s a run at tt, was 392 to 409 s, and 294 to 331 s alone later on a machine that had become about 30% slower (``doc/notes/top_bench_time.md``, sections 6 to 8; pending key runtime-top). The CI run of 8293648 took 27 min 5 s and 175.8 CPU-minutes on 8 cores, on a machine slower than in earlier runs. With the model bench's 120 runs the CI run of a4d4372 took 68 min 15 s and 482.2 CPU-minutes, and with the third preamplifier stage that of 48cd9ba took 76 min 39 s and 537.3 (73 min 40 s and 530.4 in that of 13f5c2b), where the top bench's runs at the other corners end last. With the held and reduced decks started from their own operating point (``doc/notes/offset_method.md`` section 7) the CI run of 00d88fe took 63 min 59 s and 459.9 CPU-minutes, every figure unchanged, and with the top bench's challenges in four segments that of ae4c0cb took 61 min 54 s and 460.4: open (pending keys runtime-ci, runtime-model, runtime-top, runtime-trim).
   * - D10
     - The review table lacked its severity column.
     - minor
     - This table.
   * - E1
     - The trimmed offset's drift is the latch's share, through a preamplifier gain that falls with temperature.
     - serious
     - A third preamplifier stage of the second's pair and loads, 1 uA from four more tail units (``spice/preamp.sp``, drawn in ``layout/core.tcl``; ``doc/notes/latch_drift.md``, attempt 4 drawn). On 40 dies a corner (model bench, CI run of 13f5c2b, extracted core) the worst drift is 0.24 mV at tt (row drift met), 0.200 mV at ss_hot and 0.375 mV at ff_hot (10 of 40 over 0.25 mV, stretch row drift_hot), and the worst intra-HD 4.30%, 4.30% (seed 38, 1.32 V 70 C) and 5.08%. What is left follows the trim code. Closed for the binding rows; drift_hot stays pending.
   * - E2
     - The budget's worst of 40 dies was the worst of 10 repeated.
     - moderate
     - The model bench measures 40 dies a corner (rows intra_hd and drift read them); ``doc/notes/budget.md`` section 4 compares the budget with them. ``make budget`` was retired with its inputs and tests (``doc/notes/budget.md`` section 5), so no figure of the project repeats a die. Closed.
   * - E3
     - The drawn core adds a drift common to every die (+0.09 mV at tt, +0.19 mV at ff_hot with no mismatch).
     - moderate
     - Found in the latch: its tie stack lay within the 8 um side halo of Magic's extraction under its upper ties only, so outn extracted 0.12 fF more to vssa than outp (with the latch from its schematic the shift fell to 0.01 mV). The stack now lies a halo clear of every other rail (``layout/core.tcl``, ``finish_mirror``; ``doc/notes/core_layout.md`` section 5). Project row drift_nominal (drift bench, no mismatch, at most 0.03 mV at tt and ff_hot): 0.01 mV at ff_hot on the three-stage core (``signoff sim signoff/burrid.toml drift --corner ff_hot --samples 0``, extracted core, working tree of fbf9c14), and 0.0025 mV at tt and ff_hot with a 5 uV bracket in the CI run of 13f5c2b. Closed.
   * - E4
     - The first stage's 0.5 pF nodes may carry part of one vote into the next.
     - moderate
     - Measured at ss_cold on the extracted core with the first decision forced by a current into the latch: on the three-stage comparator the second vote's flip is +0.24 uV after a 1 and +0.73 uV after a 0, 0.49 uV apart (one bisection step), where the two-stage one read -19.3 and -11.5 uV, 7.8 uV apart; both under the 50 uV that would call for a row and a model term (``doc/notes/vote_memory.md``, run of a scratch bench on a clone of 08b4fb1, not committed). Closed without a row; mismatch, the arrays' nodes and the other corners not run.
   * - E5
     - The model bench cannot be 30 s a run with the drift bench's method.
     - moderate
     - Confirmed. The comparison bench ``offset_compare`` ran the flip method, a held deck with the trim DAC stood in, and a DC balance of the preamplifier on 10 dies at tt and ff_hot (``doc/notes/offset_method.md``). The held deck agrees within 0.015 mV and is used; the DC balance misses by up to 0.118 mV and is not. A model run takes 126 to 219 s in the CI run of 13f5c2b; alone the held deck takes 10 to 14% off a run. Starting the held and reduced decks from their own operating point gave the same figures on 10 dies at tt, ff_hot and ss_hot and 103 to 203 s a run in the CI run of 00d88fe: open (pending keys runtime-model, runtime-ci).
