# Trim DAC and output latch: first-cut figures

Blocks: spice/trim_dac.sp (written by tcl/trim_dac_gen.tcl) and spice/out_latch.sp. Every figure below is
from a schematic simulation (kit devices, no extraction, no mismatch), ngspice-45, one thread, with decks
typed by hand for this note (not kept). Corners: "tt" = mos_tt, res_typ, 1.2 V, 27 C; "ss 0 C" = mos_ss,
res_wcs, 1.08 V, 0 C; "ss 70 C" the same at 70 C; "ff 70 C" = mos_ff, res_bcs, 1.32 V, 70 C.

## Trim DAC

String: 1500 segments' worth of rhigh (w 1 um): 5 blocks of 49 segments, 128 segments (l 1.8 um each, its own
instance), 23 blocks of 49; a 1 um x 0.5 um PMOS header. rhigh on this kit reads 1478 Ohm/um + 161 Ohm at
w = 1 um (1360 Ohm/square over w - 0.04 um, 80 Ohm a contact end), so 1469 Ohm/square with the ends for a
1.25 um x 10 um piece.

Operating points, code swept through level sources on the tree's gates (t and tb at 0 or VDDA), cal 0:

| corner | I string | V(vmid), tap 64 | code step (all 64 codes, min..max) | cal 1 lowers vtrim - vmid by | code 32, vtrim - vmid |
|---|---|---|---|---|---|
| tt | 283.1 nA | 246.85 mV | 1.5967..1.5974 mV | 0.798 mV | 0.08 uV |
| ss 0 C | 191.9 nA | 221.88 mV | 1.4229..1.4230 mV | 0.711 mV | 0.02 uV |
| ss 70 C | 225.4 nA | 221.77 mV | 1.4222 mV (codes 31..33) | 0.711 mV | 0.02 uV |
| ff 70 C | 457.7 nA | 272.21 mV | 1.7835..1.7882 mV | 0.892 mV | 0.57 uV |

At tt, vtrim - vmid with cal 0 / cal 1: code 0 -51.107 / -51.906 mV, code 1 -49.510 / -50.309, code 31
-1.597 / -2.395, code 32 0.000 / -0.798, code 33 +1.597 / +0.799, code 63 +49.505 / +48.707.

- The step per volt of VDDA is 1.3309 mV/V at tt, 1.3176 at ss (-1.0%) and 1.3530 at ff (+1.7%): the
  blocks' contact ends do not follow rhigh's sheet-resistance corner. Over temperature the ratio holds
  (ss 0 C and 70 C agree to 0.05%). The header drops 1.9 mV at tt, 1.4 at ss 0 C, 2.9 at ff 70 C.
- String current at ff 1.32 V 0 C: 389.6 nA. The largest, 457.7 nA at ff 70 C, is under the 0.5 uA limit.
- Asleep (slp at VDDA): 4.3 pA at tt, 0.13 pA at ss 0 C, 11 pA at ss 70 C, 0.17 nA at ff 70 C.
- Wake: slp falls in 1 ns at 1 us, code 40, cal 0; the parent's 6 fF wire and about 8 fF of the trim
  pair's gate on vtrim and on vmid. vtrim - vmid stays within 0.1% of its final value (12.78 mV at tt)
  from 2.23 us after the edge at tt, 2.98 us at ss 0 C and 1.52 us at ff 70 C.
- The op sometimes reports "dynamic gmin stepping failed" after a code change and then converges by source
  stepping; the values match the neighbouring codes' to the uV.

With the comparator's own blocks (bias with 1 uA, tail, preamp, trim_pair; the inputs at VDDA/4, ideal
sources; DC sweep of INP - INN until op = on), the input-referred correction against code 32:

| corner | code 31 / 33 | code 0 / 63 |
|---|---|---|
| tt | -0.905 / +0.905 mV | -28.38 / +27.56 mV |
| ss 0 C | -0.792 / +0.792 mV | -24.90 / +24.18 mV |
| ss 70 C | | -25.82 / +25.07 mV |
| ff 70 C | -1.038 / +1.039 mV | -32.50 / +31.55 mV |

### Fixed: the input-referred step was 0.57 of the DAC step, not I_t/I_m = 0.75

Seen: a DAC step of 1.597 mV gives 0.905 mV at the input at tt, not the 1.2 mV planned, and the smaller
shift of codes 0 and 63 is 24.2 mV at ss 0 C, below the trim_span row's 25 mV minimum.

Cause: the span law in trim_pair.sp assumes that the trim pair and the main pair run at the same gm/I. After
the preamp fix (the pair at 20 um x 1 um, W/L 20, see "Preamplifier gain below target") the main pair is deeper
in weak inversion than the trim pair (4 um x 1 um, W/L 4, at 0.75 uA a side), so gm_t/gm_m is 0.57, not 0.75.

Fix: the trim pair went to 8 um x 0.5 um, ng=2 (W/L 16, the main pair's W/L scaled by I_t/I_m, the same
gate area), so both pairs sit at the same inversion level. The trim_span bench (tb/trim_span.sp, schematic,
no mismatch, `signoff sim signoff/burrid.toml trim_span --corner C --samples 0`) then read codes 0 / 63
against 32: -35.8 / +34.8 mV at tt, -32.1 / +31.3 mV at ss_cold, -32.7 / +31.8 mV at ss_hot and
-39.9 / +38.8 mV at ff_hot, all over the 25 mV row. The mean step over codes 0 to 32 is 35.8 / 32 = 1.12 mV
at tt; through the tanh the central step is a little larger (not measured code by code here).

## Output latch

Input inverters (weak NMOS stack) into a NAND SR latch, then two inverters; 15 fF on cmp (d_cosim input and
wire). Transient with PWL inputs: both low 30-50 ns between decisions; the winner rises to VDDA in 1 ns while
the loser rises to 0.6 V (first two decisions) or 0.65 V (next three) and falls back in 2 ns; one decision
with a 2 ns winner; two with the loser held at 0.9 V for 3 ns (past the input inverter's threshold).
cmp took and held the right value in all seven, at tt, ss 0 C, ss 70 C, ff 70 C and ff 1.32 V 0 C; in the
held phases it did not move by more than 3 mV.

| corner | delay, inp wins | inn wins | inn wins, 2 ns rise | lowest sb/rb, 0.65 V loser | inverter threshold |
|---|---|---|---|---|---|
| tt | 1.33 ns | 1.40 ns | 1.50 ns | 1.03 V | 0.62 V |
| ss 0 C | 1.86 ns | 2.03 ns | 2.25 ns | 1.00 V | 0.56 V |
| ss 70 C | 2.05 ns | 2.22 ns | 2.42 ns | 0.94 V | 0.56 V |
| ff 70 C | 1.06 ns | 1.11 ns | 1.19 ns | 1.19 V | 0.69 V |

Delay: the winner at half supply to cmp at half supply. Static current from VDDA (average over 200 ns of a
1 us hold): in reset 0.70 nA (cmp 1) and 0.68 nA (cmp 0) at ff 70 C, 0.05 nA at tt; with one input held
high (an evaluate phase, at most a half cycle) 1.55 nA at ff 70 C.

### Failure: out_latch leaked 1.42 nA in reset at ff 70 C (first cut)

Seen: the first cut (single 0.3/0.13 NMOS pull-downs in the NAND latch, a single minimum NMOS in the first
output inverter, a 0.6/0.25 PMOS driver) drew 0.98 nA (cmp 1) and 1.42 nA (cmp 0) in reset at ff 70 C,
against the 1 nA target.

Cause: each held state keeps one minimum NMOS off under the full supply (0.27 nA at ff 70 C) in the latch and
another in the buffer, the driver PMOS leaked 0.27 nA off, and every on NMOS leaks through its gate (about
0.7 nA per um2 at ff 1.32 V 70 C).

Fix: the latch's feedback NMOS doubled into a stack of two, and stacks in both output inverters (0.09 nA
each when off); NMOS down to 0.15/0.13; the PMOS that only hold went to 0.15/1, those that switch to 0.15/0.5,
the driver to 0.3/0.5. Reset leakage 0.70 / 0.68 nA; the delay rose from 0.9-1.3 ns to 1.3-1.5 ns at tt
(2.3 ns at most at ss 0 C), far inside the 100 ns evaluate cycle.
