# Burrid datasheet

Challenge-response PUF hard macro, IHP SG13G2, sg13_lv devices. Supply 1.08 to 1.32 V (VDDA and VDDD
independent), 0 to 70 C, 10 MHz logic clock, 64-bit challenge, one response bit in 143 cycles.

Every figure names the run that made it and says what was simulated: "extracted" is the drawn
comparator core's extracted netlist with the other blocks as hand-written SPICE with estimated wire
loads; "schematic" is hand-written SPICE only; "model" is the real-number model (`doc/model.md`) with
numbers measured on the same die by the extracted benches. "CI 13f5c2b" is the CI run of commit 13f5c2b
(a clean clone, `.ci/run`), whose figures the CI run of 00d88fe (the offset benches' warm start, no
circuit changed) gave again to the printed digit, as did that of ae4c0cb (the top bench in four
segments) at the precision given here, and "CI a4d4372" that of an earlier commit with a two-stage preamplifier; "sim" is `signoff sim signoff/burrid.toml BENCH --corner C` of the commit
that sized the block, with the core extracted where the figure says so; "hand" is a deck typed for a
design note and not kept. Limits are the
specification's, targets the architecture's. What is not met is said where it stands and listed in
section 10.

## 1. Features

- Two arrays of 32 subthreshold four-diode dividers; a challenge closes four cells a side.
- PMOS-input three-stage preamplifier and PMOS strong-arm latch, trimmed once by a 6-bit resistor-string
  DAC; a calibration pin ties both inputs to one array node for the trim.
- Majority of seven decisions a response; a 128-cycle wait covers settling from sleep.
- Active current 9.7 uA at tt; sleep current 24 nA at ff_hot, 1.32 V, 70 C (CI 13f5c2b, extracted;
  section 5).
- Inter-die distance 0.490 (mean of 40 dies at tt); intra-die distance at most 5.1% for every one of the
  120 dies of three process corners (CI 13f5c2b, model; section 6).

## 2. Pins

The following table lists every pin with its level and meaning.

| pin | dir | level | meaning |
|---|---|---|---|
| VDDA, VSSA | supply | 1.08-1.32 V | arrays, bias, comparator, DAC, level shifters |
| VDDD, VSSD | supply | 1.08-1.32 V | controller and its SEL and CMP_CLK drivers; independent of VDDA |
| IREF | out | - | bench reference: 1 uA leaves here into a sink with compliance; flows in sleep too |
| CLK, RST_N | in | VDDD | 10 MHz clock; asynchronous active-low reset, synchronous release |
| CHAL[63:0] | in | VDDD | 31:0 pick cells of array A, 63:32 of array B; valid with exactly four ones a half |
| START | in | VDDD | one cycle high: register CHAL and evaluate it |
| TRIM[5:0] | in | VDDD | trim code, mid-scale 32; the correction rises with the code |
| CAL | in | VDDD | ties INN to node A and lowers the correction by half a code step |
| SLEEP | in | VDDD | headers, bias, tails and DAC off; SEL low; latch held in reset, CMP cleared; aborts an evaluation |
| RESP, VALID | out | VDDD | RESP = majority of 7 decisions of V(A) - V(B) + Vos + K > 0; VALID 143 cycles after an accepted START |
| ERR, BUSY | out | VDDD | ERR: the last START was refused (invalid challenge, BUSY, SLEEP); BUSY: an evaluation runs |

## 3. Operation

A START with a valid challenge drops VALID and registers CHAL. For 16 cycles all 32 cells of each array
are closed (settle assist), then the challenge's four a side, until 128 cycles have passed. Then seven
comparisons, each one cycle of CMP_CLK high (evaluate) and one low (reset), CMP sampled at the end of
each evaluate cycle; RESP is the majority, VALID rises on the 143rd edge. A refused START sets ERR,
abandons an evaluation and leaves SEL as it was; VALID stays low until an accepted START completes.
SLEEP clears BUSY, VALID and the votes at once; its release is synchronised to CLK (two flops).

The controller is checked in Icarus by three benches: `tb/digital/ctrl_tb.sv` (263 checks: every refused
START after a completed evaluation, SLEEP at each cycle of an evaluation, START while asleep), the reset
test (no unknown output after reset: 0, row logic_reset) and the logic bench around the model (2638
checks of 767 responses against the model's own majority, 79 of them from a 4/3 split: 0 failures, row
logic_bench), all CI 13f5c2b. Through the kit's stock OpenROAD flow it closes with 73.33 ns setup slack
at the slow corner, 0.112 ns hold slack at the fast corner (5% derate each) and no routing violation
(CI 13f5c2b, `doc/notes/controller_flow.md`).

## 4. Production trim

The tester trims each die once at 1.2 V and 27 C (`tcl/trim.tcl`, `doc/notes/trim_procedure.md`): CAL
high, any valid challenge; for bit 5 down to 0 set the bit, evaluate, keep it when RESP = 0. The largest
code that reads 0 is the nearest one, because CAL lowers the correction by half a step. The procedure
then re-reads c (0) and c + 1 (1); when a re-read disagrees it keeps c if c - 1 reads 0 and c + 2 reads
1; a die whose code rails at 0 or 63, or whose check fails, fails. Each read is the macro's own
START/VALID handshake with ERR = 0 and a time-out. The code is then applied on TRIM[5:0] in use.

The tester's record is a text file, one line a trimmed die, appended to and never rewritten; the last
line of a die is its code:

    die=<die> <key>=<value> ... code=<c>

for example `die=W12-x3y7 corner=tt vdd=1.2 temp=27 code=32` (`trim::write_code`; `trim::read_code`
reads it back and refuses a garbled or missing line).

The following table gives the trim's figures.

| figure | value | run |
|---|---|---|
| residual offset after trim, 20 dies at tt | -0.53 to +0.47 mV (limit +-1 mV) | CI 13f5c2b, trim, extracted |
| trim codes, 40 dies a corner | 31 to 33 at every corner | CI 13f5c2b, model, extracted |
| half span of the correction | 27.6 mV at ss_cold, 31.1 at tt, 28.3 at ss_hot, 35.1 at ff_hot (limit 25 mV) | CI 13f5c2b, trim_span, extracted |
| step between codes, all 64 codes | 0.81 to 1.186 mV over the corners, monotonic | CI 13f5c2b, dac_steps, extracted |

![trim transfer](plots/trim_transfer.png)

The input-referred correction against the code at each corner (CI 13f5c2b, dac_steps, schematic DAC and
extracted core; made by `doc/plots/trim_transfer.py` from that run's folders).

## 5. Electrical characteristics

The following table gives the specification's electrical rows and the project's rows that guard them.

| parameter | conditions | value | limit | run |
|---|---|---|---|---|
| active current into VDDA | tt, 1.2 V, 27 C, 16 challenges, IREF included | 9.63 to 9.73 uA | at most 11 uA | CI 13f5c2b, top, 2 seeds, extracted |
| active current into VDDA | ss_cold / ss_hot / ff_hot | 6.84 to 6.95 / 7.57 to 7.66 / 39.89 to 39.93 uA | none | the same runs |
| sleep current | ff_hot, 1.32 V, 70 C, IREF excluded | 23.7 nA, at VDDD 1.08 and 1.32 V | at most 150 nA | CI 13f5c2b, sleep, extracted |
| input-referred noise | ss_hot, 1.08 V, 70 C | 0.129 mV rms (0.126 below 1 MHz, common to the seven votes; latch estimate 0.003) | at most 1.2 mV | CI 13f5c2b, noise, extracted |
| array rms dV | tt, 40 dies, 256 challenges | 4.73 mV | at least 4 mV | CI 13f5c2b, arrays, extracted |
| array node voltages | tt, 40 dies | lowest 209.3 (A) and 208.2 mV (B); largest abs(dV) 18.1 mV | 150 to 450 mV; 60 mV | the same run |
| wake from sleep | every corner | 1.94 to 3.71 us, worst ss_cold | at most 12.8 us | CI 13f5c2b, wake, extracted |
| decision of 1 mV | tt / ss_cold / ff_hot | 2.7 / 4.2 / 2.1 ns, either sign right | at most 30 ns | CI 13f5c2b, core.toml, extracted |
| input change between votes | 2 dies a corner | 27 to 33 uV tt, 36 to 39 ss_hot, 38 to 39 ss_cold, 2.9 to 3.0 ff_hot | at most 50 uV | CI 13f5c2b, top, extracted |
| drift of the trimmed offset | 1.08 to 1.32 V, 0 to 70 C, 40 dies at tt | worst 0.24 mV (none over) | at most 0.25 mV | CI 13f5c2b, model, extracted |
| drift of the trimmed offset, no mismatch | tt and ff_hot | 0.0025 mV | at most 0.03 mV | CI 13f5c2b, drift, extracted |
| drift of the trimmed offset | 40 dies at ss_hot / ff_hot | worst 0.200 mV / 0.375 mV (10 of 40 over at ff_hot) | at most 0.25 mV (stretch) | the same; **not met at ff_hot** |
| arrays' dV drift a challenge | 2 dies a corner | 0.27 to 0.30 mV tt, 0.20 to 0.22 ss_hot, 0.25 to 0.27 ff_hot rms | at most 0.15 mV (stretch) | CI 13f5c2b, arrays_drift, extracted; **not met** |

![noise](plots/noise_ss_hot.png)

The input-referred noise density at ss_hot, 1.08 V, 70 C, at the trimmed code with the latch in reset as
the load (CI 13f5c2b, noise, extracted core; made by `doc/plots/noise.py`).

![wake](plots/wake_ss_cold.png)

Settling after SLEEP falls at ss_cold, each node's error to its settled value; the dotted lines are the
wake bench's bands (CI 13f5c2b, wake, extracted core; made by `doc/plots/wake.py`).

## 6. PUF quality

A die's answers at the eight other points of {1.08, 1.2, 1.32} V x {0, 27, 70} C are compared with its
answers at 1.2 V 27 C on the 256 fixed challenges, each answer a majority of seven noisy votes at that
point, the die trimmed once at 1.2 V 27 C. The intra-HD of a die is its worst point. The following table
gives the figures by process corner (CI 13f5c2b, model bench, 40 dies a corner, model).

| figure | tt | ss_hot | ff_hot | limit |
|---|---|---|---|---|
| intra-HD, worst die | 4.30% (seed 38, 1.32 V 70 C) | 4.30% (seed 38, 1.32 V 70 C) | 5.08% (seed 8, 1.32 V 70 C) | at most 8% |
| intra-HD, median die | 2.34% | 1.95% | 2.34% | - |
| dies over 3% | 5 | 4 | 10 | 3% (stretch) |
| inter-HD, mean of 40 dies | 0.4904 | 0.4909 | 0.4905 | 0.45 to 0.55 |
| inter-HD, range over the dies | 0.367 to 0.594 | 0.375 to 0.590 | 0.379 to 0.582 | - |
| uniformity, mean (range) | 0.542 (0.26 to 0.88) | 0.540 (0.26 to 0.88) | 0.533 (0.26 to 0.88) | - |
| bit-aliasing, range over the bits | 0.35 to 0.73 | 0.33 to 0.72 | 0.35 to 0.70 | - |

Every die is within the 8% limit and the 6% design target at every corner. The worst dies lose bits at
1.32 V 70 C, where the trimmed offset moves most (section 5: 0.24 mV at tt, 0.375 mV at ff_hot); a die
loses the bits whose dV lies within its shift of the threshold, so the loss also depends on how many of its
dV lie near zero. The model's dV agrees with the transistors' within 0.021 to 0.074 mV by corner (row
model_agreement, limit 0.3 mV, 10 dies a corner, CI 13f5c2b, model_check). Uniformity and bit-aliasing are
printed by `tclsh tcl/hd_record.tcl fixed` on that run's model folders; a longer record on 4096 challenges
is `make hd-record`.

![intra-HD](plots/model_intra_hd.png)

Each die's distance to its own answers at 1.2 V 27 C over the eight points, by corner (CI 13f5c2b, model
bench, model; made by `doc/plots/model_hd.py`).

![inter-HD](plots/model_inter_hd.png)

The distance of each die to its partner at 1.2 V 27 C, 40 dies a corner, stacked (the same run).

## 7. Blocks

The following table gives each block's sizes, each reason beside its device in `spice/`.

| block | what | key figures |
|---|---|---|
| puf_cell | 4 diodes 0.4 x 0.5 um (0.2 um2), NMOS switch 0.15/0.13 | 41.3 nA, tap 221.5 mV at tt; 1.04 nA at ss_cold; ratio 40 (hand, `doc/notes/cell_current.md`) |
| puf_array | 32 cells, PMOS header 20/0.5 | node near 221 mV at tt (sim arrays, schematic) |
| bias | 4 diode units 2/2 from IREF; sleep cuts and pulls the tail line | PBIAS 0.81 V at tt (sim wake, schematic) |
| tail | 8 first-stage units (2 uA), 6 trim units (1.5 uA), 4 second-stage and 4 third-stage units (1 uA each) | I_t/I_m = 0.75; drawn |
| preamp | three stages, each a PMOS pair 40/1 ng=8; rhigh loads 175 kOhm (first) and 440 kOhm (second and third); 0.5 pF MIM from each first-stage output to VSSA | gain 205 at ss_hot (noise bench, CI 13f5c2b, extracted); drawn |
| trim_pair | PMOS 32/2 ng=4 a side (W/L 16) | half-span 27.6 mV at ss_cold, 35.1 mV the largest (sim trim_span, every corner, extracted); drawn |
| trim_dac | 128 rhigh segments of 2.8 kOhm plus end blocks, 1598 segments in all; binary NMOS tree | input-referred step 0.81 to 1.19 mV over every code and corner, monotonic (CI 13f5c2b, dac_steps, every corner, extracted) |
| cal_sw | four NMOS 0.5/0.13, one on and one off a side | - |
| latch | PMOS strong-arm, pair 16/0.5 ng=2, cross-coupled PMOS 4/0.13 and NMOS 1/0.13 | 1 mV decided in 2.7 ns tt, 4.2 ns ss_cold, 2.1 ns ff_hot (row core_decision, CI 13f5c2b, extracted); drawn |
| out_latch | threshold inverters, NAND SR latch cleared in sleep, buffer | 1.3-1.5 ns tt, 1.9-2.3 ns ss_cold; 0.7 nA held at ff 70 C (hand, `doc/notes/trim_dac.md`) |
| lvl_shift | VDDD inverters, cross-coupled PMOS 0.15/1 over NMOS 0.3/0.13, VDDA output inverters | 0.75-2.2 nA each asleep at ff_hot (below) |

## 8. Sleep current by block

The following table splits the sleep current at ff_hot, 1.32 V, 70 C, SLEEP high (schematic). Run: a copy
of the sleep bench's deck (`signoff sim ... sleep --corner ff_hot --samples 0`) with a 0 V source in each
block's VDDA lead, average from 4 to 6 us (hand, not kept). That run read 22.3 nA, IREF excluded; the
sleep row with the extracted core reads 23.3 nA (section 5).

| block | nA |
|---|---|
| level shifters, nine | 10.2 (0.75 to 2.2 each) |
| arrays, two (headers off) | 5.3 |
| comparator: latch held in reset | 4.3 |
| comparator: tails | 1.4 |
| comparator: out_latch | 0.7 |
| bias, less IREF | 0.17 |
| trim DAC | 0.17 |
| input switches | 0.11 |
| **sum** | **22.3** |

## 9. The macro answering challenges, and its layout

![dV and decisions](plots/top_dv_tt_seed1.png)

Top bench at tt, seed 1, from the CI run of commit 734ce6e (a clean clone, `.ci/run`; extracted core, the
controller in Icarus through d_cosim): V(node A) - V(node B) over the 16 challenges after the trim (code
31), and each challenge's seven decisions, placed where the latch took them. All 14 judged challenges
(|dV| over 1.5 mV) answer with the sign of dV. Made by `doc/plots/top_dv.py` from that run's folder; the
first microsecond is clipped. The plot is of the two-stage comparator; with three stages CI 13f5c2b reads
14 judged and none wrong for that die.

![core layout](plots/core_layout.png)

The tail (588 um2), three-stage preamplifier (6809 um2), trim pair (468 um2) and latch (1596 um2) are
drawn by `layout/core.tcl` from the kit's Magic device generators (`doc/notes/core_layout.md`); DRC clean
and LVS matched in `signoff/core.toml` (CI 13f5c2b). Plot made by `doc/plots/core_layout.py` from the GDS
of `make layout` at 13f5c2b.

## 10. Not met

The following table lists what this macro does not yet meet, each with its best figure from CI 13f5c2b
(extracted); the list `signoff/pending` holds every row with its reason.

| item | figure | reason |
|---|---|---|
| drift_hot (stretch) | 0.375 mV at ff_hot against 0.25 mV, 10 of 40 dies over | the trim string's correction is a fraction of VDDA and does not scale with n Ut, so dies trimmed away from code 32 move with supply and temperature (`doc/notes/latch_drift.md`) |
| arrays_dv_drift (stretch) | 0.30 mV against 0.15 mV | the arrays' dV moves with supply and temperature (design review D4) |
| sleep current at ss_cold | not measured | the sleep deck finds no operating point at ss 1.08 V 0 C (`doc/notes/crossings.md`) |
| bench times | model bench 108 to 234 s a run against 30 s; CI 61 min 54 s against 30 and the 60 it must stay under (CI ae4c0cb) | the offset at nine points and the noise runs on the full deck; the top bench's runs at the other corners end last |
