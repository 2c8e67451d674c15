# Burrid datasheet

Challenge-response PUF hard macro, IHP SG13G2, sg13_lv devices. Supply 1.08 to 1.32 V (VDDA and VDDD
independent), 0 to 70 C, 10 MHz logic clock. Figures are from hand-written SPICE of the blocks run in
ngspice 45 with the kit's models; where a run simulated the drawn comparator core, the figure says
"extracted". No figure comes from a model, which does not exist yet. Each figure names the run that made it; "sim" means
`signoff sim signoff/burrid.toml BENCH --corner C [--samples N]`, "hand" a deck typed for a design note
and not kept. Limits are the specification's; targets are the architecture's.

## Pins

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

## Operation

A START with a valid challenge drops VALID and registers CHAL. For 16 cycles all 32 cells of each array
are closed (settle assist), then the challenge's four a side, until 128 cycles have passed. Then seven
comparisons, each one cycle of CMP_CLK high (evaluate) and one low (reset), CMP sampled at the end of
each evaluate cycle; RESP is the majority, VALID rises on the 143rd edge. A refused START sets ERR,
abandons an evaluation and leaves SEL as it was; VALID stays low until an accepted START completes.
SLEEP clears BUSY, VALID and the votes at once; its release is synchronised to CLK (two flops).
Checked in Icarus by `tb/digital/ctrl_tb.sv` (`make test-rtl`: 263 checks, every refused START after a
completed evaluation, SLEEP at each cycle of an evaluation, no unknown output after reset).

Production trim (`tcl/trim.tcl`): CAL high, any valid challenge; for bit 5 down to 0 set the bit,
evaluate, keep it when RESP = 0. The largest code that reads 0 is the nearest one, because CAL lowers
the correction by half a step. The procedure then re-reads c (0) and c + 1 (1); when a re-read
disagrees it keeps c if c - 1 reads 0 and c + 2 reads 1; a die whose code rails at 0 or 63, or whose
check fails, fails. Each read is the macro's own START/VALID handshake with ERR = 0 and a time-out.

## Blocks (first-cut sizes, each reason beside its device in `spice/`)

| block | what | key figures |
|---|---|---|
| puf_cell | 4 diodes 0.4 x 0.5 um (0.2 um2), NMOS switch 0.15/0.13 | 41.3 nA, tap 221.5 mV at tt; 1.04 nA at ss_cold; ratio 40 (hand, `doc/notes/cell_current.md`) |
| puf_array | 32 cells, PMOS header 20/0.5 | node near 221 mV at tt (sim arrays) |
| bias | 4 diode units 2/2 from IREF; sleep cuts and pulls the tail line | PBIAS 0.81 V at tt (sim wake) |
| tail | 8 first-stage units (2 uA), 6 trim units (1.5 uA), 4 second-stage units (1 uA) | I_t/I_m = 0.75; drawn |
| preamp | two stages, each a PMOS pair 40/1 ng=8; rhigh loads 175 kOhm (first) and 440 kOhm (second); 0.5 pF MIM from each first-stage output to VSSA | gain 31 at ss_hot (noise bench, CI run of 734ce6e, extracted); drawn |
| trim_pair | PMOS 32/2 ng=4 a side (W/L 16) | half-span 27.6 mV at ss_cold, 35.1 mV the largest (sim trim_span, every corner, extracted); drawn |
| trim_dac | 128 rhigh segments of 2.8 kOhm plus end blocks, 1598 segments in all; binary NMOS tree | input-referred step 0.81 to 1.19 mV over every code and corner, monotonic (sim dac_steps, every corner) |
| cal_sw | four NMOS 0.5/0.13, one on and one off a side | - |
| latch | PMOS strong-arm, pair 16/0.5 ng=2, cross-coupled PMOS 4/0.13 and NMOS 1/0.13 | 1 mV decided in 2.9 ns tt, 6.1 ns ss_cold, 2.2 ns ff_hot (row core_decision, CI run of 734ce6e, extracted); drawn |
| out_latch | threshold inverters, NAND SR latch cleared in sleep, buffer | 1.3-1.5 ns tt, 1.9-2.3 ns ss_cold; 0.7 nA held at ff 70 C (hand, `doc/notes/trim_dac.md`) |
| lvl_shift | VDDD inverters, cross-coupled PMOS 0.15/1 over NMOS 0.3/0.13, VDDA output inverters | 0.75-2.2 nA each asleep at ff_hot (below) |

## Supply current while answering challenges

Mean current into VDDA from 2 us to the end of the 16-challenge run, IREF included (top bench, 2 seeds
each, extracted core, CI run of 8293648): 8.63 to 8.69 uA at tt (limit 11 uA at tt), 5.85 to 5.91 uA at
ss_cold, 6.58 to 6.63 uA at ss_hot, 38.88 to 38.89 uA at ff_hot. The specification limits it at tt only. The ff_hot
figure is not yet split by block; the 64 subthreshold cell stacks, whose current rises steeply with a fast
process and heat, are the likely part, which is not measured here.

## Sleep current by block (ff_hot, 1.32 V, 70 C, SLEEP high, schematic)

Run: a copy of the sleep bench's deck (`signoff sim ... sleep --corner ff_hot --samples 0`) with a 0 V
source in each block's VDDA lead, average from 4 to 6 us (hand, not kept). The sleep bench itself reads
22.3 nA, IREF excluded.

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

## The macro answering challenges

![dV and decisions](plots/top_dv_tt_seed1.png)

Top bench at tt, seed 1, from the CI run of commit 734ce6e (a clean clone, `.ci/run`; extracted core, the
controller in Icarus through d_cosim): V(node A) - V(node B) over the 16 challenges after the trim (code
31), and each challenge's seven decisions, placed where the latch took them. All 14 judged challenges
(|dV| over 1.5 mV) answer with the sign of dV. Before each first vote the value stays within 27 uV of
the later ones (row dv_shift, `doc/notes/kickback.md`). Made by `doc/plots/top_dv.py` from that run's
folder (generated file; matplotlib, not used by CI); the first microsecond is clipped.

## Figures of the specification and the benches

See the README's table of results, which names each run. The trimmed offset of a die moves by up to
0.47 mV over supply and temperature at tt and 1.22 mV at ff_hot (drift bench, ten seeds at tt and two at
ff_hot, extracted core, CI run of 8293648), which is an open item in `signoff/pending`. The top bench trims
each die once at 1.2 V and 27 C of its process corner and answers its challenges at the corner with that
code (`doc/notes/offset_benches.md`). Its transistors answer the controller's own output sequence, played
from Icarus, and the controller takes their decisions back in a second Icarus pass
(`doc/notes/top_bench_time.md`, section 7).

## Comparator core layout

![core layout](plots/core_layout.png)

The tail, preamplifier, trim pair and latch are drawn by `layout/core.tcl` from the kit's Magic
device generators (`doc/notes/core_layout.md`). Plot made by `doc/plots/core_layout.py` from the GDS
of `make layout`.
