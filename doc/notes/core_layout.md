# Comparator core layout

The four blocks of the comparator core (tail, preamp, trim_pair, latch) are drawn by one Magic script,
layout/core.tcl, from the kit's own device generators. `make layout` runs it in batch (about 1 s) and writes
build/layout/CELL.gds, each block its own top cell; layout/rhigh_layers.py then adds the nSD and EXTBlock
layers that Magic leaves off rhigh. Every width, length, finger count and unit count is a variable at the top
of the script. The configuration signoff/core.toml checks the four layouts and holds one row on the core.

## 1. Floorplan and wiring

Every matched group is one multi-finger device from the generator, so that the fingers share diffusion. Source
and drain rails (Metal3) run under the row and gate rails over it. Each contact column and each gate reaches
its rail through a Metal2 stub and one Via2. Metal4 straps with Via3 join the rails of a net.

| Block     | Arrangement                                                                         | Area (um2) |
|-----------|-------------------------------------------------------------------------------------|-----------:|
| tail      | one row of 16 fingers, well tap above, straps on the right                           | 345.5      |
| trim_pair | one row of 10 fingers, well tap above, straps on the right                           | 432.8      |
| preamp    | pair row on top, rhigh loads under it, both MIM capacitors on the right, p+ tap below | 2801.4     |
| latch     | VDDA well (tail, cross-coupled PMOS), ntail well (input pair), NMOS rows, p+ tap     | 1469.8     |

In tail, preamp and trim_pair every rail runs to a strap column on the right. The latch is a mirror image
about its centre line, with the outp side on the left. Each of its nets has a strap on both sides, and a rail
runs only to the strap on its own side. Mirror partners (outp and outn, d1 and d2, gp and gn) sit at mirrored
strap positions. The two straps of a partner net are joined by a tie rail under the cell. The ties are stacked
in the order outp, d1, gp, gn, d2, outn between two VSSA shield rails, so that each tie's neighbours mirror
those of its partner.

## 2. Matching

The matched groups are arranged as follows.

| Group                   | Arrangement                                                                          |
|-------------------------|--------------------------------------------------------------------------------------|
| preamp input pair       | 8 units of two fingers sharing a drain, A B B A A B B A, a shorted dummy finger on tm at each end |
| trim pair               | 4 units, A B B A, a shorted dummy finger on ttrim at each end                         |
| tail                    | 7 pairs of units sharing a drain, main and trim alternating (M T M T M T M), a shorted dummy on VDDA at each end |
| rhigh loads             | 4 series segments of 41.75 um a load, side by side as A B B A A B B A, a shorted dummy at each end |
| latch input pair        | two rows of two fingers, A B over B A, in their own well on ntail                     |
| latch cross-coupled MOS | mirror images; the clocked tail is split into two fingers on the centre line          |

The load segments are joined in series by Metal3 links at alternate ends. LVS merges them, so the schematic
keeps one 167 um resistor a side. The clocked tail drawn as two 1 um fingers matches the schematic's single
2 um device after parallel merging.

## 3. Results

`signoff run signoff/core.toml` (about 13 s) gave DRC 0 errors and LVS match on all four cells, PEX
written for all four, and the planted fault vmid_wiring caught by LVS on trim_pair. The row
core_decision (tb/core_decision.sp, extracted core, no mismatch) gave the following.

| Corner  | +1 mV: outp after | -1 mV: outn after | Result |
|---------|------------------:|------------------:|--------|
| tt      | 6.92 ns           | 5.23 ns           | met    |
| ss_cold | 7.87 ns           | 7.60 ns           | met    |
| ff_hot  | outn won          | 4.21 ns           | failed |

The times run from the clock source's edge, through the kit's buffer and the level shifter. On the schematic
the same deck gives 3.45 ns for both signs at tt.

## 4. Failures met

**Latch offset from its wiring.** The first latch had every rail running to straps on the right. At tt the
extracted core decided outp at both +1 mV and -1 mV (core_decision, `signoff sim signoff/core.toml
core_decision --corner tt`). With only the latch drawn the wrong decision stayed, and with only the preamp
drawn it went away. The extraction showed outp at 26.3 fF against outn at 20.8 fF and unequal couplings
between d1, d2 and the outputs. The mirror wiring of section 1 alone turned the error to the other sign,
because the tie rails were stacked in group order (d2 next to gp, d1 next to no gate net). Stacking the ties
as mirror pairs and adding the VSSA shields brought the remaining differences under 0.3 fF, and tt and
ss_cold pass.

**Decision sign at ff_hot.** At ff_hot the schematic core fails the same way, with outn winning at +1 mV
and outp at -1 mV, so this failure is not a layout fault. A probe of the schematic run showed the
preamplifier's outputs 2.98 mV apart before the edge and -0.94 mV apart 3 ns after it. The latch's kickback
reverses the difference while the latch still regenerates. The preamplifier's gain is about 3 there. The
fix belongs to the resizing for kickback, and both rows stay on the pending list until then.

**Kit gate via at short channels.** The reset rows (0.5 um by 0.13 um) failed M2.b because the generator's
gate via Metal2 sits 0.1 um from the source and drain via Metal2. These rows now take the gate via 0.4 um
higher on Metal1. A single-finger row with one gate net had also been given `conn_gates`, whose Metal2 strip
runs over the contact columns, so the joined gate is used only for several fingers.

**Via boxes.** The kit's via procedures read the box in internal units, so with the Magic session in microns
they refused 0.2 um vias. The script switches to internal units around each call.

## 5. Open items

- The preamp's op and on rails are not yet symmetric. The op rail lies between the on and tm rails, which
  gives op 10.0 fF to tm against 4.3 fF for on. With only the preamp drawn, this slows the +1 mV decision at
  tt from 3.45 ns to 3.60 ns.
- signoff/burrid.toml still simulates the four blocks' schematics. Pointing it at build/layout/ moves the
  trim, noise and top benches onto the extracted core.
