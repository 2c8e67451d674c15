# Burrid

Burrid is a challenge-response physically unclonable function (PUF) hard macro on IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V, 0 to 70 C). Two arrays of 32 subthreshold voltage-divider cells (two
diode-connected PMOS over two diode-connected NMOS, tapped near a quarter of the supply) hold the die's
mismatch. A 64-bit challenge closes four cells in each array; a trimmed PMOS-input preamplifier and a
PMOS strong-arm latch decide which array node is higher, seven times, and a small SystemVerilog
controller returns the majority as the response bit. The comparator's offset is trimmed once, on the
production tester, by a 6-bit resistor-string DAC and a rounding search that the calibration pin makes
possible.

This is the first cut: every analog block is hand-written SPICE on the kit's devices with estimated wire
loads, the controller is synthesisable SystemVerilog, and the whole macro answers challenges in ngspice
with the controller running in Icarus through d_cosim. No block is drawn yet.

## Block diagram

```
 VDDA -+-[header A]- 32 x puf_cell - SEL[31:0]  --o node A ---------------+
       |                                                       cal_sw     | INP
       +-[header B]- 32 x puf_cell - SEL[63:32] --o node B --- (CAL) -----+ INN
                                                                          v
 IREF <- bias -- PBIAS -> tail -> preamp (PMOS pair, rhigh loads) -> latch (PMOS strong-arm) -> out_latch -> CMP
                           +---> trim_pair (drains on the preamp outputs)       ^ CMP_CLK (level-shifted)
 TRIM[5:0], CAL (level-shifted) -> trim_dac (128-segment rhigh string) -> VTRIM, VMID -> trim_pair gates
 CLK RST_N START CHAL[63:0] CAL SLEEP -> burrid_ctrl (VDDD) -> SEL[63:0] (kit buffers), CMP_CLK, RESP, VALID, ERR, BUSY
```

SLEEP, CAL, TRIM[5:0] and CMP_CLK cross from VDDD to VDDA through `lvl_shift`; SEL drives the NMOS
challenge switches at VDDD level from the controller's kit buffers.

## Results

Every figure below is from hand-written SPICE of the blocks ("schematic"); nothing is extracted and
there is no model yet. All come from one run of CI (`git clone . /tmp/x && cd /tmp/x && bash .ci/run` with an
empty HOME, which runs `signoff run signoff/burrid.toml`; 8 cores, 32 minutes, 178 CPU-minutes; exit 0,
verdict SIGNOFF OPEN, every failure on the pending list; the lock check was N/A there, as the clone has no
lock beside it, and passed in the earlier CI run from a clone beside it) on commit 5436447; the commit that
carries this table changes only documents and the wording of reasons in `signoff/pending`. The bench
and corner of each figure are named; "2 seeds" and the like are the row's mismatch samples. Limits are
the specification's.

| row (figure) | limit | result | run | met? |
|---|---|---|---|---|
| residual_offset (trim.residual_offset_mv) | within +-1 mV, each of 20 seeds | -0.70 to +0.77 mV | trim, tt, 20 seeds | met on the schematic; the row is for the extracted core, not drawn yet |
| noise (noise.vn_in_mv) | at most 1.2 mV rms | 0.394 mV rms (preamp 0.375, latch estimate 0.119; below 1 MHz 0.166) | noise, ss_hot | met on the schematic; extracted core not drawn yet |
| array_sigma (arrays.dv_rms_mv) | at least 4 mV, mean of 40 seeds | 4.95 mV | arrays, tt, 40 seeds | met |
| idd_active (top.idd_ua) | at most 11 uA | 7.54 to 7.57 uA | top, tt, 2 seeds | met |
| idd_sleep (sleep.idd_na) | at most 150 nA | 22.3 nA | sleep, ff_hot | met |
| function_tt, function_tt_judged (top.wrong_bits, top.judged_bits) | 0 wrong, at least 8 judged | 0 wrong of 13 and of 14 judged | top, tt, 2 seeds | met |
| function, function_judged | the same at every corner | 0 wrong; 13 to 14 judged | top, tt ss_hot ss_cold ff_hot, 2 seeds each | met |
| wake (wake.settle_us) | at most 12.8 us | 3.50 us at ss_cold (1.92 to 3.50 over the corners) | wake, every corner | met |
| trim_span (trim_span.half_span_mv) | at least 25 mV | 31.3 mV at ss_cold (31.3 to 38.8) | trim_span, every corner | met |
| intra_hd, intra_hd_stretch, inter_hd, model_agreement | see the specification | not measured | the model is not built yet | pending |
| logic_bench, logic_reset | 0 | not measured as rows | the controller's Icarus bench (`make test-rtl`) passes 263 checks with no unknown output after reset | pending |
| flow_setup, flow_hold, flow_violations | see the specification | not measured | the flow is not built yet | pending |
| project: sleep_vddd | at most 150 nA | 22.3 nA at VDDD 1.08 and 1.32 V | sleep, ff_hot | met |
| project: arrays_node_a, arrays_node_b | 150 to 450 mV | lowest 206.2 and 207.7 mV | arrays, tt, 40 seeds | met |
| project: arrays_dv_max | at most 60 mV | 19.6 mV | arrays, tt, 40 seeds | met |
| project: function_ss_cold_vddd (+ judged) | 0 wrong, at least 8 judged | 0 wrong of 13 and of 14 judged | top, ss_cold, VDDD 1.32 V, 2 seeds | met |
| project: noise_rhigh_shows (noise.load_1k_nv) | at least 1 nV/rtHz | 66.2 nV/rtHz (one rhigh load's share of the output density at 1 kHz) | noise, ss_hot | met |

Run times per run (design review R10; the architecture's budgets in brackets). top 12 to 14 min in CI
with 8 runs side by side (trim 4.6 to 5.4 min, 16 challenges 7.6 to 8.9 min; about 12 min alone) [3 min];
trim 105 to 129 s in CI [30 s]; arrays about 9 s with two side by side [5 s]; trim_span 8 s, 20 s at ff_hot [10 s];
noise 8 s [10 s]; wake 25 s [30 s]; sleep about 10 s [1 min]. The deck benches' times are from
`signoff sim` runs while designing; the top and trim times are from their own wall clocks (trim_s,
run_s) in the CI run. In that run the top bench ran two transients again with a finer step (ss_cold seed
1, one trim evaluation, at 50 ns and then 25 ns: sim_retries = 2). The whole CI run: 32 min on 8 cores,
178 CPU-minutes. The top, trim and arrays
benches are over budget; they are listed in `signoff/pending`.

Open items, with their reasons, are the list `signoff/pending`, which CI prints. Design notes, each
with its cause and fix, are in `doc/notes/`; the design review's findings and how each is closed are in
`doc/design_review.rst`; the datasheet is `doc/datasheet.md`.

## Set-up and the two commands

On a fresh machine of this kind (Debian, with ngspice 45 and its d_cosim, Icarus Verilog 13, the IHP
SG13G2 kit under `$PDK_ROOT` and the `signoff` command on PATH), from the repository's root:

    .ci/setup && make answer     # the main job: the macro trims itself and answers 16 challenges at typical
    .ci/run                      # the tests: builds everything, runs make test and signoff run, prints pending

`.ci/setup` installs the Debian packages that the build and tests use (tcl, make) when they are
missing, and stops with a message when a tool that comes with the machine is not there. `make answer`
builds the controller's Icarus image and runs the top bench at tt on the two mismatch seeds of the
function rows (two dies, side by side, about 12 minutes): for each it prints the trim code, each
challenge's dV and decisions, `idd_ua`, `judged_bits` and `wrong_bits`.
`.ci/run` is CI: `make check` builds from source, runs the project's tests (`make test`: tcltest cases
of the trim procedure, the challenge list, the budget and the top bench's measurements, and the
controller's Icarus bench), then `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`. It passes with an empty HOME.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges
what the project built against the locked limits (`signoff/burrid.limits.toml`, included by
`signoff/burrid.toml`). Its last line is the verdict, and only **SIGNOFF PASS** is signed off: SIGNOFF
OPEN means that everything that failed is on the pending list, which is where this first cut stands.

## Files

- `spice/` one block a file: `puf_cell`, `puf_array`, `bias`, `tail`, `preamp`, `trim_pair`, `trim_dac`
  (generated by `tcl/trim_dac_gen.tcl`), `cal_sw`, `latch`, `out_latch`, `lvl_shift`, and the parents
  `comparator` and `burrid`.
- `rtl/burrid_ctrl.sv` the controller; `tb/digital/` its Icarus bench and the d_cosim side of the top bench.
- `tb/` the ngspice decks (arrays and wake are generated from the challenge list by `tcl/arrays_deck.tcl`
  and `tcl/wake_deck.tcl`); `tcl/` the production trim (`trim.tcl`), the command benches (`top_bench.tcl`,
  `trim_bench.tcl`), their measurements (`top_judge.tcl`), the challenge generator and the budget.
- `tests/` tcltest cases; `tests/cases/challenges.txt`, the 256 fixed challenges, generated by
  `tcl/challenges.tcl` with a fixed seed.
- `signoff/` the configuration, the locked limits and the pending list; `doc/` datasheet, notes, review table.
