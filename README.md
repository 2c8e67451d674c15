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
three-stage preamplifier, trim pair, latch) is drawn by `layout/core.tcl` and passes DRC and LVS in
`signoff/core.toml`, and every bench simulates its extracted netlist; the other blocks carry estimated
wire loads. The controller is synthesisable SystemVerilog, taken through the kit's stock OpenROAD flow.
The whole macro answers challenges in ngspice, driven by the controller's own output sequence from
Icarus. A real-number model (`model/burrid_model.sv`), whose every number is measured on the same die by
the transistor benches, answers the 256 fixed challenges at nine supply and temperature points for 40
dies a corner and gives the intra- and inter-die Hamming distances.

## Block diagram

```
 VDDA -+-[header A]- 32 x puf_cell - SEL[31:0]  --o node A ---------------+
       |                                                       cal_sw     | INP
       +-[header B]- 32 x puf_cell - SEL[63:32] --o node B --- (CAL) -----+ INN
                                                                          v
 IREF <- bias -- PBIAS -> tail -> preamp (three PMOS stages, rhigh loads) -> latch (PMOS strong-arm) -> out_latch -> CMP
                           +---> trim_pair (drains on the first stage's outputs)  ^ CMP_CLK (level-shifted)
 TRIM[5:0], CAL (level-shifted) -> trim_dac (128-segment rhigh string) -> VTRIM, VMID -> trim_pair gates
 CLK RST_N START CHAL[63:0] CAL SLEEP -> burrid_ctrl (VDDD) -> SEL[63:0] (kit buffers), CMP_CLK, RESP, VALID, ERR, BUSY
```

SLEEP, CAL, TRIM[5:0] and CMP_CLK cross from VDDD to VDDA through `lvl_shift`; SEL drives the NMOS
challenge switches at VDDD level from the controller's kit buffers.

## Results

The figures below come from the CI run of commit 13f5c2b (a clean clone, empty HOME, `.ci/run`,
abbreviated "CI 13f5c2b"). "Extracted" means the comparator core's extracted netlist was simulated with
the other blocks as schematics; "model" means the real-number model with numbers measured that way.
Every die is trimmed once at 1.2 V and 27 C of its process corner and keeps that code. Limits are the
specification's; project rows are the project's own.

| row (figure) | limit | result | run | met? |
|---|---|---|---|---|
| residual_offset (trim.residual_offset_mv) | within +-1 mV, each of 20 seeds | -0.53 to +0.47 mV | CI 13f5c2b, trim tt, 20 seeds, extracted | met |
| noise (noise.vn_in_mv) | at most 1.2 mV rms | 0.129 mV rms (below 1 MHz 0.126; latch estimate 0.003; gain 205) | CI 13f5c2b, noise ss_hot, extracted | met |
| array_sigma (arrays.dv_rms_mv) | at least 4 mV, mean of 40 seeds | 4.73 mV | CI 13f5c2b, arrays tt, 40 seeds, extracted | met |
| idd_active (top.idd_ua) | at most 11 uA | 9.63 to 9.73 uA (1.27 uA margin) | CI 13f5c2b, top tt, 2 seeds, extracted | met |
| idd_sleep (sleep.idd_na) | at most 150 nA | 23.7 nA | CI 13f5c2b, sleep ff_hot, extracted | met |
| intra_hd (model.intra_hd_pct) | at most 8%, worst of 40 dies a corner | 4.30% at tt (seed 38, 1.32 V 70 C), 4.30% (seed 38, 1.32 V 70 C) at ss_hot, 5.08% at ff_hot (seed 8, 1.32 V 70 C); mean die 2.27, 2.09 and 2.49%; the 6% design target is met at every corner | CI 13f5c2b, model tt, ss_hot, ff_hot, 40 seeds each, model | met |
| intra_hd_stretch (stretch) | at most 3% | as intra_hd; 19 of the 120 dies over 3% | the same | missed (stretch, gates nothing) |
| inter_hd (model.inter_hd) | mean of 40 dies within 0.45 to 0.55 | 0.4904 at tt, 0.4909 at ss_hot, 0.4905 at ff_hot (dies 0.367 to 0.594) | the same | met |
| model_agreement (model_check.dv_error_mv) | at most 0.3 mV, 10 seeds a corner | 0.071 mV at tt, 0.032 at ss_hot, 0.021 at ss_cold, 0.074 at ff_hot | CI 13f5c2b, model_check, every corner, extracted against model | met |
| function_tt, function, function_judged (top.*) | 0 wrong, at least 8 judged | 0 wrong, 9 to 15 judged at every corner | CI 13f5c2b, top, 2 seeds a corner, extracted | met |
| wake (wake.settle_us) | at most 12.8 us | 3.71 us at ss_cold (1.94 to 3.71 over the corners) | CI 13f5c2b, wake, every corner, extracted | met |
| trim_span (trim_span.half_span_mv) | at least 25 mV | 27.6 mV at ss_cold (27.6 to 35.1) | CI 13f5c2b, trim_span, every corner, extracted | met |
| logic_bench (logic.failures) | 0 | 0 of 2638 checks (767 responses, 79 from a 4/3 split) | CI 13f5c2b, logic, Icarus | met |
| logic_reset (logic.unknown_outputs) | 0 | 0 | CI 13f5c2b, logic reset test, Icarus | met |
| flow_setup, flow_hold, flow_violations (flow.*) | at least 0 ns, at least 0 ns, 0 | 73.33 ns (slow corner), 0.112 ns (fast corner), 0 | CI 13f5c2b, `make flow` and the flow bench (`doc/notes/controller_flow.md`) | met |
| core: core_decision_time, core_decision_sign | at most 30 ns, 0 wrong | 2.72 ns tt, 4.22 ns ss_cold, 2.09 ns ff_hot, both signs right | CI 13f5c2b, signoff/core.toml, extracted; DRC 0, LVS match | met |
| project: drift (model.vos_shift_mv) | at most 0.25 mV | 0.24 mV (seed 23); 0 of 40 dies over | CI 13f5c2b, model tt, 40 seeds, extracted | met |
| project: drift_nominal (drift.vos_shift_mv) | at most 0.03 mV, no mismatch | 0.0025 mV at tt and at ff_hot (5 uV bracket) | CI 13f5c2b, drift tt and ff_hot, extracted | met |
| project: drift_hot (stretch) | at most 0.25 mV | 0.200 mV at ss_hot, 0.375 mV at ff_hot (seed 23, 10 of 40 over) | CI 13f5c2b, model ss_hot and ff_hot, 40 seeds each, extracted | missed (stretch, gates nothing; pending key drift-hot) |
| project: dv_shift (top.dv_shift_uv) | at most 50 uV, 2 seeds a corner | 27.0 to 32.6 uV at tt, 35.6 to 38.9 at ss_hot, 37.8 to 39.3 at ss_cold, 2.9 to 3.0 at ff_hot | CI ae4c0cb, top in four segments, extracted (37.8 to 39.2 at ss_cold in CI 13f5c2b) | met |
| project: dac_monotonic, dac_step_max | above 0, at most 1.2 mV | 0.807 mV smallest step, 1.1856 mV largest | CI 13f5c2b, dac_steps, every corner, extracted | met |
| project: arrays_dv_drift (stretch) | at most 0.15 mV | 0.27 to 0.30 mV at tt, 0.20 to 0.22 mV at ss_hot, 0.25 to 0.27 mV at ff_hot (2 seeds each) | CI 13f5c2b, arrays_drift, extracted | missed (stretch, gates nothing; pending key arrays-dv-drift) |
| project: sleep_vddd | at most 150 nA | 23.7 nA at VDDD 1.08 and 1.32 V | CI 13f5c2b, sleep ff_hot, extracted | met |
| project: function_ss_cold_vddd | 0 wrong, at least 8 judged | 0 wrong, 10 to 15 judged | CI 13f5c2b, top ss_cold with VDDD 1.32 V, 2 seeds, extracted | met |
| project: arrays_node_a, arrays_node_b, arrays_dv_max | 150 to 450 mV; at most 60 mV | lowest 209.3 and 208.2 mV; 18.1 mV | CI 13f5c2b, arrays tt, 40 seeds, extracted | met |
| project: noise_rhigh_shows | at least 1 nV/rtHz | 2914 nV/rtHz | CI 13f5c2b, noise ss_hot, extracted | met |
| planted faults | each caught | majority_five by logic_bench, neighbour_bit by model_agreement, quarter_trim_tail by trim_span, vmid_wiring by core.toml's LVS | CI 13f5c2b, faults of both configurations | caught |

Beside the rows, the model bench's dies on the 256 fixed challenges at 1.2 V 27 C have a uniformity of
0.533 to 0.542 on average by corner (dies 0.26 to 0.88), and a bit-aliasing of the same mean, from
`tclsh tcl/hd_record.tcl fixed` on that run's model folders, which `make check` prints.

The run ended SIGNOFF PASS for burrid.toml and SIGNOFF PASS for core.toml, with exit 0. The CI run of
00d88fe, whose only change is that the offset benches' held and reduced decks start from their own
operating point (`doc/notes/offset_method.md` section 7), gave every figure of the table again to the
printed digit, also ended SIGNOFF PASS for both, and took 63 min 59 s and 459.9 CPU-minutes on 8 cores
(13f5c2b: 73 min 40 s and 530.4). That is over the 30 minutes and 150 CPU-minutes aimed at, and over the
60 minutes that CI must stay under (pending row runtime-ci). The model bench's 120 runs (103 to 203 s each,
289 minutes of run time) are most of it, and the top bench's runs at the other corners, which the row
order queues behind them, end last. The CI run of 48cd9ba before 13f5c2b gave the same figures except at
ss_hot, where 4 of 40 model runs stopped on a bench fault since mended (`doc/notes/offset_method.md`
section 6), and dac_steps, whose balance is now read at the first stage (`doc/notes/latch_drift.md`,
attempt 4 drawn); it took 76 min 39 s and 537.3 CPU-minutes.

The last CI run, of ae4c0cb, has the top bench play its challenges as four segments side by side
(`doc/notes/top_bench_time.md` section 9). It ended SIGNOFF PASS for both configurations and took 61 min
54 s and 460.4 CPU-minutes, still over the 60 minutes. Its figures are those of the table; the one that
moved at the printed digit is dv_shift at ss_cold, 39.31 uV against 39.23 uV (its row gives that run), and
idd_active read 9.6298 and 9.7325 uA against 9.6297 and 9.7318 uA.

The third preamplifier stage brought the trimmed offset's drift and the worst intra-HD under their limits
(`doc/notes/latch_drift.md`); the stretch rows drift_hot and arrays_dv_drift stay missed. Open items,
with their reasons, are the list `signoff/pending`, which CI prints. Design notes, each with its cause and
fix, are in `doc/notes/`; the design review's findings and how each is closed are in
`doc/design_review.rst`; the datasheet is `doc/datasheet.md`, and the model's equations are `doc/model.md`.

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
function rows (two dies side by side, each playing its 16 challenges as four segments side by side, so
eight ngspice runs; about 4 minutes, 214 and 216 s at tt from `signoff sim` of that bench): for each it prints the trim code, each challenge's dV and decisions,
`idd_ua`, `judged_bits` and `wrong_bits`.
`.ci/run` is CI: `make check` builds from source (the controller's flow, `make flow`, included), runs
the project's tests (`make test`: tcltest cases of the trim procedure and its record, the challenge list,
the offset, cell and noise measurements, the model's die file and responses, the Hamming
distances and the 4096-challenge record, the top bench's measurements and controller replay, the flow
report's reader and the reset test's count; the controller's Icarus bench; the logic bench around the
model), then `signoff run` on each configuration in `signoff/` (`burrid.toml`, kind models, and
`core.toml`, the drawn core, kind analog), prints the uniformity and bit-aliasing of the model bench's
dies and `signoff/pending`, and ends with its wall time and CPU minutes. It passes with an empty HOME.
It takes about 62 minutes on 8 cores at present (above).

`make hd-record` answers 4096 challenges with the model for every die that the model bench left (the
runs of `make check` by default, `HD_RUNS=` another folder) and prints intra- and inter-HD, uniformity
and bit-aliasing by corner; it is too long for CI.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It judges
what the project built against the locked limits (`signoff/burrid.limits.toml`, included by
`signoff/burrid.toml`). Its last line is the verdict, and only **SIGNOFF PASS** is signed off: SIGNOFF
OPEN means that everything that failed is on the pending list. This cut ends SIGNOFF PASS for both
configurations; the items of `signoff/pending` are the stretch rows and run times, which gate nothing.

## Files

- `spice/` one block a file: `puf_cell`, `puf_array`, `bias`, `tail`, `preamp`, `trim_pair`, `trim_dac`
  (generated by `tcl/trim_dac_gen.tcl`), `cal_sw`, `latch`, `out_latch`, `lvl_shift`, and the parents
  `comparator` and `burrid`.
- `layout/core.tcl` draws tail, preamp, trim_pair and latch (`make layout`, GDS in `build/layout/`).
- `rtl/burrid_ctrl.sv` the controller; `tb/digital/` its Icarus bench, the reset test (`reset_tb.sv`),
  the logic bench around the model (`logic_tb.sv`; both bench `logic`), the model's challenge runners
  (`model_run.sv`, `model_answer.sv`, `model_dv.sv`) and the top bench's controller replay
  (`burrid_replay.sv`).
- `model/burrid_model.sv` the real-number model; its equations in `doc/model.md`.
- `flow/` the controller's flow for the stock OpenROAD-flow-scripts of ihp-sg13g2 (`make flow`, work and
  reports in `build/flow/`); the bench `flow` (`tcl/flow_bench.tcl`) reads its report.
- `tb/` the ngspice decks (arrays, arrays_drift and wake are generated from the challenge list by the
  `tcl/*_deck.tcl` scripts); `tcl/` the production trim (`trim.tcl`), the ngspice session and the
  command benches (`top_bench.tcl`, `trim_bench.tcl`, `drift_bench.tcl`, `model_bench.tcl`,
  `model_check.tcl`, `logic_bench.tcl`, `flow_bench.tcl`), their measurements (`offset_bench.tcl`,
  `cells.tcl`, `model.tcl`, `hd.tcl`), the challenge generator, the
  4096-challenge record (`hd_record.tcl`) and the crossings (`make crossings`).
- `tests/` tcltest cases and planted faults (`tests/faults/`); `tests/cases/` the 256 fixed challenges
  (generated by `tcl/challenges.tcl`), the logic bench's die file
  (generated by `tcl/logic_die.tcl`) and known reports for the readers.
- `signoff/` the configurations, the locked limits and the pending list; `doc/` datasheet, the model's
  equations, notes, review table, and plots with their generators (`doc/plots/*.py`, matplotlib, which
  CI does not use).
