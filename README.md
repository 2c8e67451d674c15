# Burrid

Burrid is a challenge-response physically unclonable function (PUF) hard macro on IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V, 0 to 70 C). Two arrays of 32 subthreshold voltage-divider cells (two
diode-connected PMOS over two diode-connected NMOS, tapped near a quarter of the supply) hold the die's
mismatch. A 64-bit challenge closes four cells in each array; a trimmed PMOS-input preamplifier and a
PMOS strong-arm latch decide which array node is higher, seven times, and a small SystemVerilog
controller returns the majority as the response bit. The comparator's offset is trimmed once, on the
production tester, by a 6-bit resistor-string DAC and a rounding search that the calibration pin makes
possible.

Every analog block is hand-written SPICE on the kit's devices. The comparator core (tail,
two-stage preamplifier, trim pair, latch) is drawn by `layout/core.tcl` and passes DRC and LVS in
`signoff/core.toml`, and every bench simulates its extracted netlist; the other blocks carry estimated
wire loads. The controller is synthesisable SystemVerilog, and the whole macro answers challenges in
ngspice, driven by the controller's own output sequence from Icarus, whose answers are played back into
the controller. The real-number model, the controller's
flow and the datasheet in its final form are not built yet.

## Block diagram

```
 VDDA -+-[header A]- 32 x puf_cell - SEL[31:0]  --o node A ---------------+
       |                                                       cal_sw     | INP
       +-[header B]- 32 x puf_cell - SEL[63:32] --o node B --- (CAL) -----+ INN
                                                                          v
 IREF <- bias -- PBIAS -> tail -> preamp (two PMOS stages, rhigh loads) -> latch (PMOS strong-arm) -> out_latch -> CMP
                           +---> trim_pair (drains on the first stage's outputs)  ^ CMP_CLK (level-shifted)
 TRIM[5:0], CAL (level-shifted) -> trim_dac (128-segment rhigh string) -> VTRIM, VMID -> trim_pair gates
 CLK RST_N START CHAL[63:0] CAL SLEEP -> burrid_ctrl (VDDD) -> SEL[63:0] (kit buffers), CMP_CLK, RESP, VALID, ERR, BUSY
```

SLEEP, CAL, TRIM[5:0] and CMP_CLK cross from VDDD to VDDA through `lvl_shift`; SEL drives the NMOS
challenge switches at VDDD level from the controller's kit buffers.

## Results

The figures below come from the CI run of commit 8293648 (a clean clone, `.ci/run`, abbreviated "CI
8293648"); the CI runs of 9e099f3 and 79592b5 gave every figure of the table again to the printed digit. "Extracted" means the comparator core's extracted netlist was simulated with the other blocks as
schematics. Every top-bench die is trimmed once at 1.2 V and 27 C of its process corner and keeps that
code. Limits are the specification's; project rows are the project's own.

| row (figure) | limit | result | run | met? |
|---|---|---|---|---|
| residual_offset (trim.residual_offset_mv) | within +-1 mV, each of 20 seeds | -0.49 to +0.43 mV | CI 8293648, trim tt, 20 seeds, extracted | met |
| noise (noise.vn_in_mv) | at most 1.2 mV rms | 0.146 mV rms (below 1 MHz 0.134; latch estimate 0.017) | CI 8293648, noise ss_hot, extracted | met |
| array_sigma (arrays.dv_rms_mv) | at least 4 mV, mean of 40 seeds | 4.73 mV | CI 8293648, arrays tt, 40 seeds, extracted | met |
| idd_active (top.idd_ua) | at most 11 uA | 8.63 to 8.69 uA | CI 8293648, top tt, 2 seeds, extracted | met |
| idd_sleep (sleep.idd_na) | at most 150 nA | 23.3 nA | CI 8293648, sleep ff_hot, extracted | met |
| function_tt, function, function_judged (top.*) | 0 wrong, at least 8 judged | 0 wrong, 9 to 15 judged at every corner | CI 8293648, top, 2 seeds a corner, extracted | met |
| wake (wake.settle_us) | at most 12.8 us | 3.76 us at ss_cold (1.94 to 3.76 over the corners) | CI 8293648, wake, every corner, extracted | met |
| trim_span (trim_span.half_span_mv) | at least 25 mV | 27.6 mV at ss_cold (27.6 to 35.1) | CI 8293648, trim_span, every corner, extracted | met |
| intra_hd, intra_hd_stretch, inter_hd, model_agreement | see the specification | not measured; the budget on measured terms gives 5.9 to 7.4% worst intra-HD (under the 8% limit, over the 6% design target, set by the worst die's drift) and 0.501 inter-HD at tt (`doc/notes/budget.md`) | the model is not built | pending |
| logic_bench (logic.failures) | 0 | not measured; the logic bench prints only the reset test so far, and `make test-rtl` passes 263 checks | the model is not built | pending |
| logic_reset (logic.unknown_outputs) | 0 | 0 | CI 8293648, logic | met |
| flow_setup, flow_hold, flow_violations (flow.*) | at least 0 ns, at least 0 ns, 0 | 73.33 ns (slow corner), 0.112 ns (fast corner), 0 | CI 8293648, `make flow` and the flow bench (`doc/notes/controller_flow.md`) | met |
| core: core_decision_time, core_decision_sign | at most 30 ns, 0 wrong | 2.9 ns tt, 6.1 ns ss_cold, 2.2 ns ff_hot, both signs right | CI 8293648, signoff/core.toml, extracted; DRC 0, LVS match | met |
| project: dv_shift (top.dv_shift_uv) | at most 50 uV, 2 seeds a corner | 27.4 to 28.2 uV at tt, 37.1 to 37.3 at ss_hot, 45.0 to 47.6 at ss_cold (either VDDD), 1.9 to 2.4 at ff_hot | CI 8293648, top, extracted | met |
| project: drift (drift.vos_shift_mv) | at most 0.25 mV, 10 seeds | 0.09 to 0.47 mV at tt, 4 seeds over | CI 8293648, drift tt, extracted | missed, pending |
| project: drift_hot (stretch) | at most 0.25 mV | 0.03 to 0.23 mV at ss_hot, 0.22 to 1.22 mV at ff_hot (2 seeds each) | CI 8293648, drift, extracted | missed (stretch, gates nothing; pending key drift-hot) |
| project: dac_monotonic, dac_step_max | above 0, at most 1.2 mV | 0.81 mV at ss_cold, 1.186 mV at ff_hot | CI 8293648, dac_steps, every corner, extracted | met |
| project: arrays_dv_drift (stretch) | at most 0.15 mV | 0.27 to 0.30 mV at tt, 0.20 to 0.22 mV at ss_hot, 0.25 to 0.27 mV at ff_hot (2 seeds each) | CI 8293648, arrays_drift, extracted | missed (stretch, gates nothing; pending key arrays-dv-drift) |
| project: sleep_vddd | at most 150 nA | 23.3 nA at VDDD 1.08 and 1.32 V | CI 8293648, sleep ff_hot, extracted | met |
| project: function_ss_cold_vddd | 0 wrong, at least 8 judged | 0 wrong, 10 to 15 judged | CI 8293648, top ss_cold with VDDD 1.32 V, 2 seeds, extracted | met |
| project: arrays_node_a, arrays_node_b, arrays_dv_max | 150 to 450 mV; at most 60 mV | lowest 209.3 and 208.2 mV; 18.1 mV | CI 8293648, arrays tt, 40 seeds, extracted | met |
| project: noise_rhigh_shows | at least 1 nV/rtHz | 441.9 nV/rtHz | CI 8293648, noise ss_hot, extracted | met |

The three CI runs (clean clones, empty HOME, exit 0) ended SIGNOFF OPEN for burrid.toml and SIGNOFF PASS
for core.toml. The run of 8293648 took 27 min 5 s and 175.8 CPU-minutes on 8 cores: under the 30 minutes,
over the 100 CPU-minutes aimed at (pending row runtime-ci). Its top runs took 576 to 662 s each, the trim
session 31 to 56 s and the two segments side by side, next to seven other top runs. The run of 9e099f3
played the two segments one after the other and took 36 min 57 s and 195.7 CPU-minutes, so the segments
run side by side. The run of 79592b5 took 26 min 20 s and 173.5 CPU-minutes. The machine was slower in
these than in the CI run of a405d90 (24 min 34 s, 133.3 CPU-minutes, co-simulated top bench): a
one-challenge deck of that bench took 33.5 s of analysis after these runs against 25.7 s before them
(doc/notes/top_bench_time.md, section 8). The whole CI run prints its wall time and CPU minutes at its
end.

Open items, with their reasons, are the list `signoff/pending`, which CI prints. Design notes, each
with its cause and fix, are in `doc/notes/`; the design review's findings and how each is closed are in
`doc/design_review.rst`; the datasheet is `doc/datasheet.md`.

## Set-up and the two commands

On a fresh machine of this kind (Debian, with ngspice 45, Icarus Verilog 13, the IHP
SG13G2 kit under `$PDK_ROOT` and the `signoff` command on PATH), from the repository's root:

    .ci/setup && make answer     # the main job: the macro trims itself and answers 16 challenges at typical
    .ci/run                      # the tests: builds everything, runs make test and signoff run, prints pending

`.ci/setup` installs the Debian packages that the build and tests use (tcl, make) when they are
missing, and stops with a message when a tool that comes with the machine is not there (ngspice,
Icarus, Magic, KLayout with its Python module in `$PYTHON_EXE`, the kit, signoff, OpenROAD and
Yosys, and OpenROAD-flow-scripts under `$FLOW_HOME`). `make answer`
builds the controller's Icarus image and runs the top bench at tt on the two mismatch seeds of the
function rows (two dies side by side, each playing its 16 challenges as two segments side by side, so
four ngspice runs; about 4 to 5 minutes): for each it prints the trim code, each challenge's dV and decisions,
`idd_ua`, `judged_bits` and `wrong_bits`.
`.ci/run` is CI: `make check` builds from source (the controller's flow, `make flow`, included), runs the project's tests (`make test`: tcltest cases
of the trim procedure, the challenge list, the budget, the top bench's measurements and controller
replay, the flow report's reader and the reset test's count, and the controller's Icarus bench), then `signoff run` on each configuration in `signoff/` (`burrid.toml`, kind
models, and `core.toml`, the drawn core, kind analog), prints `signoff/pending`, and ends with its wall
time and CPU minutes. It passes with an empty HOME.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges
what the project built against the locked limits (`signoff/burrid.limits.toml`, included by
`signoff/burrid.toml`). Its last line is the verdict, and only **SIGNOFF PASS** is signed off: SIGNOFF
OPEN means that everything that failed is on the pending list, which is where this cut stands.

## Files

- `spice/` one block a file: `puf_cell`, `puf_array`, `bias`, `tail`, `preamp`, `trim_pair`, `trim_dac`
  (generated by `tcl/trim_dac_gen.tcl`), `cal_sw`, `latch`, `out_latch`, `lvl_shift`, and the parents
  `comparator` and `burrid`.
- `layout/core.tcl` draws tail, preamp, trim_pair and latch (`make layout`, GDS in `build/layout/`).
- `rtl/burrid_ctrl.sv` the controller; `tb/digital/` its Icarus bench, the reset test (`reset_tb.sv`,
  bench `logic`) and the top bench's controller replay (`burrid_replay.sv`).
- `flow/` the controller's flow for the stock OpenROAD-flow-scripts of ihp-sg13g2 (`make flow`, work and
  reports in `build/flow/`); the bench `flow` (`tcl/flow_bench.tcl`) reads its report.
- `tb/` the ngspice decks (arrays, arrays_drift and wake are generated from the challenge list by the
  `tcl/*_deck.tcl` scripts); `tcl/` the production trim (`trim.tcl`), the ngspice session and the
  command benches (`top_bench.tcl`, `trim_bench.tcl`, `drift_bench.tcl`, `logic_bench.tcl`,
  `flow_bench.tcl`), their measurements, the
  challenge generator, the budget (`make budget`) and the crossings (`make crossings`).
- `tests/` tcltest cases and planted faults; `tests/cases/` the 256 fixed challenges (generated by
  `tcl/challenges.tcl`) and the budget's measured inputs.
- `signoff/` the configurations, the locked limits and the pending list; `doc/` datasheet, notes,
  review table and plots.
