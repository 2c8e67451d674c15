# Comparator core layout

The four blocks of the comparator core (tail, preamp, trim_pair, latch) are drawn by one Magic script,
layout/core.tcl, from the kit's own device generators. `make layout` runs it in batch (about 1 s) and writes
build/layout/CELL.gds, each block its own top cell; layout/rhigh_layers.py then adds the nSD and EXTBlock
layers that Magic leaves off rhigh. Every width, length, finger count and unit count is a variable at the top
of the script. The configuration signoff/core.toml checks the four layouts and holds one row on the core, and
signoff/burrid.toml gives the four cells their layout, so that every bench of the macro simulates the
extracted core.

## 1. Floorplan and wiring

Every matched group is one multi-finger device from the generator, so that the fingers share diffusion. Source
and drain rails (Metal3) run under a row and gate rails over it. Each contact column and each gate reaches its
rail through a Metal2 stub and one Via2. Metal4 straps with Via3 join the rails of a net.

| Block     | Arrangement                                                                                  | Area (um2) |
|-----------|----------------------------------------------------------------------------------------------|-----------:|
| tail      | one row of 24 fingers, well tap above, straps on the right                                   | 587.5      |
| trim_pair | one row of 10 fingers, well tap above, straps on the right                                   | 468.3      |
| preamp    | three stage rows, stage 1 loads under the MIM pair, stage 2 and 3 loads, p+ tap, side straps | 6809.3     |
| latch     | VDDA well (tail, cross-coupled PMOS), ntail well (input pair), NMOS rows, p+ tap, tie stack  | 1596.4     |

The three preamplifier stages sit in their own wells (tm, tm2 and tm3), one under the other. Stage 2 faces
stage 1 with its gates up, so the first-stage output rails are at once the drain rails of stage 1 and the gate
rails of stage 2. Every output rail lies between its partner and a tail rail, which gives both sides the same
neighbours. From stage 1 down, the rails are tm, o1n, o1p, tm, tm2, under stage 2 they are tm2, o2n, o2p, tm2,
and under stage 3 they are tm3, on, op, tm3. The inputs (inp, inn) lie between two tm rails over stage 1, and
the trim pair's outputs and gates are stacked the same way between ttrim rails. These rails all span the full
width of their row. At each load array the links of the series segments lie next to the resistor heads,
followed by vssa, the two outputs and a vssa shield.

Stage 3 faces stage 2 in the same way, so the o2n and o2p drain rails of stage 2 are also the gate rails of
stage 3. Its gate stubs pass over the stage 2 well tap on Metal2, and that tap therefore reaches its tm2 rail
only through Via1 and Via2 at its two ends, outside the stubs. The stage 3 well lies 1.87 um under the stage 2
well (NW.b1 asks for 1.8 um between wells of different nets), and its tm3 tap is under its own drain rails.
The three load arrays follow under stage 3 in stage order, each gap sized from the number of segments.

The preamp's rails meet Metal4 straps on both sides of the cell. The p side of each output pair (o1p, o2p, op)
is strapped on the left and its partner on the right at the same distance, and each of their rails runs only
to its own side. The tail nets and vssa have a strap on each side over the full height of the cell, which
shields the signal straps from each other. From the cell outward the left columns are tm, o1p, tm2, o2p, tm3,
op and vssa, and the right columns are the same with o1n, o2n and on. The inputs have one rail each and no
strap.

The core is wired on Metal1 to Metal4, so the preamp's two kickback capacitors (cap_cmim, 11 um by 30 um, from
o1p and from o1n to vssa, doc/notes/kickback.md) are placed over the stage 1 loads on Metal5 and TopMetal1,
inside the block's outline. They are mirror images about the centre line, o1p on the left, and each lies over
two segments of each load. Each top plate reaches its output rail at the resistor heads through a TopMetal1
lead and a stack of Via3, Via4 and TopVia1. Each Metal5 bottom plate runs down in a 3 um tab to the vssa rail
at the foot of the loads, where two stacks of Via3 and Via4 join it.

The latch is a mirror image about its centre line, with the outp side on the left. Each of its nets has a
strap on both sides, and a rail runs only to the strap on its own side. The two straps of a partner net are
joined by a tie rail under the cell. The ties are stacked in the order outp, d1, gp, gn, d2, outn between two
VSSA shield rails, and every strap of a tied net spans the whole tie stack. The stack is placed at least
8.5 um under every rail of another net, outside the 8 um side halo of the kit's Magic extraction rules, so
that neither end of the stack couples to the rest of the cell.

## 2. Matching

The matched groups are arranged as follows.

| Group                   | Arrangement                                                                                    |
|-------------------------|------------------------------------------------------------------------------------------------|
| preamp input pairs      | per stage, 8 units of two 5 um fingers sharing a drain, A B B A A B B A, a shorted dummy on the stage's tail at each end |
| trim pair               | 4 units, A B B A, a shorted dummy finger on ttrim at each end                                   |
| tail                    | 11 pairs of units sharing a drain, tm ttrim tm2 tm3 tm ttrim tm tm3 tm2 ttrim tm (a palindrome), a shorted dummy on VDDA at each end |
| stage 1 loads           | 4 series segments of 41.75 um a load, A B B A A B B A, a shorted dummy at each end              |
| stage 2 loads           | 8 series segments of 37.5 um a load, the same pattern, a shorted dummy at each end              |
| stage 3 loads           | as stage 2                                                                                      |
| latch input pair        | two rows of two fingers, A B over B A, in their own well on ntail                               |
| latch cross-coupled MOS | mirror images, each device its own row; the clocked tail is split into two fingers on the centre line |

The load segments are joined in series by Metal3 links at alternate ends. LVS merges series resistors, so the
schematic keeps one 167 um resistor a side in stage 1 and two 150 um halves in stages 2 and 3. The kit's head
resistance (80 Ohm um over w) adds under 0.1% to a load for each segment.

## 3. Results

With the three-stage preamplifier, `signoff run signoff/core.toml -j 2` (DRC 12 s, the core_decision row 43 s)
gave SIGNOFF PASS: DRC 0 errors and LVS match on all four cells, the two cap_cmim included, PEX written for
all four, and the planted fault vmid_wiring caught by LVS on trim_pair. The row core_decision
(tb/core_decision.sp, extracted core, no mismatch) gave the following decision times.

| Corner  | +1 mV: outp after | -1 mV: outn after | Result |
|---------|------------------:|------------------:|--------|
| tt      | 2.69 ns           | 2.70 ns           | met    |
| ss_cold | 4.16 ns           | 4.17 ns           | met    |
| ff_hot  | 2.08 ns           | 2.08 ns           | met    |

With the latch's tie stack moved clear of the halo (section 5), the same command read the slower sign at
2.72 ns at tt, 4.22 ns at ss_cold and 2.09 ns at ff_hot, SIGNOFF PASS (core.toml run of the working tree on
3209d8c). `signoff sim signoff/core.toml core_decision --corner tt` read 2.70 ns and wrong = 0 before that move. The two-stage
core with the kickback capacitors read 2.91 and 2.92 ns at tt, 6.05 and 6.07 ns at ss_cold, and 2.17 and
2.22 ns at ff_hot in the same row, and without the capacitors (commit 9d23e34) 3.17 and 3.19 ns at tt, 6.91
and 6.95 ns at ss_cold, and 2.25 and 2.30 ns at ff_hot. The schematic's decision times have not been run with
the capacitors.

The times run from the clock source's edge, through the kit's buffer and the level shifter. The wrong-side
decision at ff_hot of the first cut is gone with the two-stage preamplifier.

The drift bench on a nominal die (`signoff sim signoff/burrid.toml drift --corner tt --samples 0`, drawn core
extracted, the other blocks as schematics) read vos_shift_mv = 0.01 (worst point 1.08 V and 27 C, trim code
32), which is within the bench's 20 uV bracket. The first cut of section 5 read the same 0.01 mV. The
two-stage drawn core had read about 0.09 mV on this bench, a run not repeated here.

The extracted wiring capacitance of each partner net (total to every other net, the MIM capacitors themselves
left out) is listed below. A neighbour of one net is compared with the mirror neighbour of its partner (o1n
to o2p against o1p to o2n). The preamp's rows are from the preamp netlist written by `signoff run
signoff/core.toml` with three stages, the other rows from before the kickback capacitors.

| Block     | Nets        | Total (fF)      | Largest difference to one neighbour        |
|-----------|-------------|-----------------|--------------------------------------------|
| preamp    | inp / inn   | 18.16 / 18.17   | under 0.05 fF                              |
| preamp    | o1p / o1n   | 43.60 / 43.62   | 0.18 fF (to tm2)                           |
| preamp    | o2p / o2n   | 50.24 / 49.96   | 0.19 fF (to vssa)                          |
| preamp    | op / on     | 45.21 / 45.07   | 0.15 fF (to tm3)                           |
| trim_pair | op / on     | 11.97 / 11.98   | 0.06 fF (to ttrim and to the substrate)    |
| latch     | outp / outn | 34.071 / 34.072 | under 0.003 fF                             |
| latch     | d1 / d2     | 31.568 / 31.567 | under 0.003 fF                             |
| latch     | gp / gn     | 21.572 / 21.571 | under 0.003 fF                             |

The benches of signoff/burrid.toml were run with `signoff sim signoff/burrid.toml BENCH --corner C`, once on the
extracted core and once with `--schematic`, before the kickback capacitors and the third stage were added
(doc/notes/kickback.md has noise, wake and trim_span with the capacitors). Mismatch seeds are the signoff
defaults (samples 1 and 2).

| Bench, corner         | Figure             | Extracted core              | Schematic                   |
|-----------------------|--------------------|-----------------------------|-----------------------------|
| trim_span, tt         | half_span_mv       | 32.86                       | 32.86                       |
| trim_span, ss_cold    | half_span_mv       | 29.17                       | 29.17                       |
| noise, ss_hot         | vn_in_mv           | 0.164                       | 0.181                       |
| noise, ss_hot         | load_1k_nv         | 442.6                       | 441.8                       |
| wake, ss_cold         | settle_us          | 3.739                       | 3.743                       |
| sleep, ff_hot         | idd_na             | 23.31                       | 22.81                       |
| trim, tt, sample 1    | residual_offset_mv | -0.32 (code 32)             | +0.22 (code 32)             |
| trim, tt, sample 2    | residual_offset_mv | -0.39 (code 32)             | +0.46 (code 33)             |

The extracted core's lower noise comes from its wiring capacitance, which narrows the preamplifier's noise
bandwidth. Its fingers and segments draw their own mismatch, so a sample of the extracted core is not the same
die as the schematic's sample of that seed.

The planted fault quarter_trim_tail of signoff/burrid.toml (tests/faults/quarter_trim_tail.patch) draws the
trim tail in a row of its own under the main row, six units 0.5 um wide in place of 2 um, and spice/tail.sp is
patched to match. On a copy with the patch, `make layout` and `signoff run signoff/core.toml --only drc,lvs`
gave DRC 0 and LVS match, so the layout checks pass it and trim_span must catch it. The span read by
`signoff sim signoff/burrid.toml trim_span` on the two-stage tree and on its patched copy is listed below.

| Corner  | half_span_mv, clean | half_span_mv, fault |
|---------|--------------------:|--------------------:|
| tt      | 31.06               | 9.30                |
| ss_hot  | 28.25               | 8.02                |
| ss_cold | 27.55               | 7.77                |
| ff_hot  | 35.09               | 11.52               |

A trim_span run takes about 21 to 25 s, and about 60 s at ff_hot. `signoff run signoff/burrid.toml --only
faults` failed trim_span on the patched copy (7.77 mV at ss_cold, 73 s for the four corners) and then started
the whole spec check on the clean tree to compare, which was stopped. A whole run with the fault has not been
made.

## 4. Noise probe

The extracted netlist renumbers devices and splits each load into segments and each input device into
fingers, so the noise bench no longer reads one named device. It writes every device's share at 1 kHz to a raw
file, and its post script (tcl/noise_share.tcl) finds in the run's own netlist the rhigh chain from o1n to vssa
and the fingers with gate inp on o1n. It prints the root sum of squares of their shares as load_1k_nv and
pair_1k_nv. A noiseless resistor model reads 0 and fails noise_rhigh_shows. A missing file, vector or chain
fails the run.

## 5. Failures met

**Latch offset from its wiring.** The first latch had every rail running to straps on the right, and the
extracted core decided outp at both +1 mV and -1 mV at tt (core_decision). The mirror wiring of section 1 and
ties stacked as mirror pairs between VSSA shields mended it.

**Strap lengths in the tie stack.** With the short-channel latch, outn carried 0.95 fF more than outp. Each
net's full strap ended at its own tie, so the strap of outn (lowest tie) was 4.5 um longer than that of outp
(highest tie) and crossed four more ties. Running every strap of a tied net over the whole stack brought the
difference to 0.04 fF (`signoff run signoff/core.toml`, extracted latch at tt).

**Latch tie stack within the extraction halo.** With no mismatch the two-stage drawn core's trimmed offset
moved by 0.09 mV at tt and 0.19 mV at ff_hot over supply and temperature, where the schematic held within the
drift bench's 20 uV bracket (`signoff sim signoff/burrid.toml drift --samples 0`, run on a clone of 26966ae).
With the latch alone from its schematic the shift fell to 0.01 mV, and with the preamp alone from its schematic
it stayed at 0.11 mV. Averaging every partner capacitance in the extracted latch also gave 0.01 mV. The tie
stack sat 1.5 um under the VSSA tap. Its upper ties lay within the 8 um side halo of the reset rows' rails and
its lower ties had nothing under them, so extraction gave the partners unequal fringe: outn to vssa 5.508 fF
against 5.388 fF for outp, and d1 and d2 to the outputs 0.04 fF apart. Reversing the tie order reversed every
difference. The stack now lies a halo and 0.5 um under every other rail (`finish_mirror`), which leaves every
partner within 0.003 fF, for 5.3 um more height (1467.6 to 1596.4 um2) and about 2 fF more on each tied net.
The worst core_decision time at ss_cold went from 6.07 to 6.20 ns on the two-stage core. On that core the
nominal drift then read 0.01 mV at tt and at ff_hot.

**Gate pads at 0.13 um.** The cross-coupled NMOS drawn as one row of two fingers with two gate nets shorted
outp to outn (LVS) and broke M1.b, because the pads of two gate nets side by side touch at l = 0.13 um. Each
device is now its own row, mirrored about the centre.

**Load arrays overlapping.** The first placement of the stage 2 loads under the stage 1 loads left 3 um, less
than the stage 2 array's top rails need, and LVS found two nets of four rhigh ends. The gap is now sized from
the number of segments.

**Preamp straps side by side.** The first cut of the three-stage preamp had every strap on the right, each
output pair in adjacent columns, so that o2n ran beside op and o1n beside o2p over most of the cell. Extracted
(the cells.spice of `signoff sim signoff/burrid.toml drift --corner tt --samples 0`), o2n carried 7.07 fF to
op against 1.67 fF from o2p to on, o1n 3.12 fF to o2p against 1.72 fF from o1p to o2n, and op and on totalled
43.37 and 39.71 fF. These are the gate-to-drain capacitances of the stage 2 and stage 3 devices. With the
partner straps on opposite sides and tail shields between them (section 1) each pair agrees within 0.02 fF.

**Kit gate via at short channels.** The reset rows (0.5 um by 0.13 um) failed M2.b because the generator's
gate via Metal2 sits 0.1 um from the source and drain via Metal2. These rows take the gate via 0.4 um higher
on Metal1. A single-finger row with one gate net is not given `conn_gates`, whose Metal2 strip runs over the
contact columns.

**Via boxes.** The kit's via procedures read the box in internal units, so with the Magic session in microns
they refused 0.2 um vias. The script switches to internal units around each call.

## 6. Open items

- The wiring between the blocks is not drawn. The comparator keeps its wire-load estimates for the nets
  between the blocks (op, on, o1p, o1n, tm, tm2, tm3, ttrim).
- The benches of section 3 other than core_decision and drift have not been run on the three-stage core.
- The patch of the planted fault quarter_trim_tail was rewritten for the tail's group list with tm3. On a
  copy it gave DRC 0 and LVS match (`make layout`, `signoff run signoff/core.toml --only drc,lvs`), so the
  faults check of signoff/burrid.toml relies on trim_span to catch it.
